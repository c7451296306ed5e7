# Slow warm start from above the lock point at ss_hot

At ss_hot, with vctrl held 50 mV above the chain's lock point, the wake bench never reads a lock within the 1 us preamble. With L at -10 % the detector's 200 ns average at the preamble's end is -15.1 mV and vctrl sits 21 mV above the lock point, and with L at +10 % the average is -17.0 mV and vctrl 18 mV above. Both runs report their full length from en, 1.7 us, against a target of 1 us. The same corner from 50 mV below locks in 0.36 us, and every other corner locks from either side within 0.8 us (see the note on the warm start).

## Cause

A hand run of the wake deck at ss_hot, L at -10 %, with the coarse detector's nodes saved (timer, acquire, the start-up hold's waiting node and the coarse average), shows the sequence.

| Time from en | From 50 mV above | From 50 mV below |
|---|---|---|
| 5 ns | start-up hold releases, timer starts charging | the same |
| 61 ns | swing back, detector +112 mV over the next 10 ns | swing back, detector +168 mV |
| 100 ns | detector +22 mV, vctrl 3 mV above where it was held | detector +146 mV, vctrl up 14 mV |
| 150 ns | detector -5 mV, coarse average +5 mV, inside the 40 mV window | coarse average +42 mV |
| 200 to 250 ns | timer hands over to tracking with the detector at -30 mV | timer resets, acquisition goes on and vctrl passes the lock point |
| 420 ns | tracking | timer hands over to tracking |
| 1 us | detector -14 mV, vctrl 19 mV above the lock point | detector -3.5 mV, vctrl 5 mV above |

Two things meet here. The start-up hold releases within 5 ns of en, 55 ns before the swing returns, so it does not wait for the tails. The timer counts its 200 ns inside the near window while the detector is still dead, and hands over to tracking about 150 ns after the swing returns. And for the first 100 ns after the tails return the detector reads well above where vctrl puts it, whichever side vctrl starts on. From above, where the settled reading is about -35 mV, it first reads +112 mV and is still near zero 90 ns later. We have not traced this transient to a block. From below, it pushes the coarse average out of the window and buys a second acquisition. From above, it holds vctrl back while the timer runs out, and the average stays inside the window.

So from above the loop settles on the 6 uA tracking step. With the detector at -35 mV the OTA input is about -26 mV after the divider, inside the weak-inversion pair's linear range, so the OTA gives about 1.4 uA (vctrl falls at 0.07 V/us) and the approach is close to an exponential. The detector's 200 ns average falls from -33 mV to -15 mV between 0.4 and 1.0 us after en, a time constant of about 0.75 us. At tt the same approach has a time constant near 0.5 us and locks at 0.79 us, so the margin there is only 0.2 us.

These figures come from `make wake` on revision fc7338d and the hand run of its deck at ss_hot, L at -10 %, +50 mV, with the limiter and the Gilbert cell extracted and the other blocks schematic.

## Fix

The start-up hold now waits for an RC on en as well (75 kohm of res_high_po and a 2 pF MIM, squared by two inverters), so it stays on for 85 ns (ff_cold) to 170 ns (ss_hot) after en rises, 119 ns at tt, in a hand deck of the bias block and the OTA with en through a kit buffer. The timer then counts its 200 ns of acquisition once the detector carries signal and is past most of its wake transient, and from above the loop closes most of the 50 mV at the acquisition step before it hands over. After a supply ramp the replica still releases later than the RC, so the start-up figures do not move (release 64.5 ns after the ramp at tt, against 64.3 ns).

`make wake` on revision 691733c then locks from above at ss_hot in 0.842 us (L at -10 %) and 0.904 us (L at +10 %), and every other run within 0.65 us (see the note on the warm start). The margin at ss_hot from above is still only 0.1 us. Two other fixes were not tried: holding the timer reset until the swing is back, which needs a swing detector in the OTA, and a narrower near window, which also sets the long-run ripple and the run-length tolerance.
