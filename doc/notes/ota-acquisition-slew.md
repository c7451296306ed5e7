# Acquisition at full slew

The acquiring loop is meant to slew at its full 24 uA (1.2 V/us on 20 pF) until the centre is near, and on revision d3efcaf it often did not. The OTA's pair was W=20 L=4, so at 12 uA a side it sat in moderate inversion (an inversion coefficient near 5), with a linear range near +-190 mV at its gates, or about +-250 mV of detector average after the 0.75 divider. The preamble's detector average is 80 to 250 mV during most of the approach, so the pair mostly worked inside its linear range. On the chain at ss_cold, L at +10 % from 0 V (clean-clone run at d3efcaf), vctrl rose at 0.82 V/us with the average at 80 to 200 mV and locked in 1.623 us. At the hot low-R crossing (ff, 1.62 V, 85 C, low R and C, L at -10 %) the limiters stop limiting, the average is 130 to 240 mV at its peak and the detector gain from vctrl is only about 0.3 V/V, so vctrl crept towards lock with a time constant near 0.4 us and the detector average was still 14.4 mV at the end of the preamble (lock 1.934 us, `make crossings-chain` on d3efcaf).

Two cures were open: steer the boost current by the coarse detector's decision, or give the pair more gain so that it switches fully at a smaller average. We built and ran the first, then chose the second.

## Steered boost, built and not kept

The 18 uA boost was pulled from the mirror's diode while the near window saw the average above +40 mV, from the output while below -40 mV, and into the pair's tail inside the window. The decision comes from the 70 ns acquiring average, so a relay would overshoot by slew times lag and could cycle across the window. Two set-reset latches allowed one steering pass per acquisition. A separate review session that had no part in the design read the proposal with only the specification and the architecture beside it before it was built (rows A1 to A13 of the design review).

Every run here is the chain deck with the coarse detector's states saved as well, on working copies of `spice/ota.spice` that were not committed, schematic OTA, limiter and Gilbert cell extracted. Lock times in us.

| Case | d3efcaf | 1: latches clear in tracking | 2: latches clear in the hold, shared steering node | 3: separate stacks, mirror 32/4 | 4: as 3, 15 ns average while steering |
|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, low R and C, L -10 % | 1.934 | | | 0.874 | 0.886 |
| tt, L -10 % | 1.119 | no lock | 1.301 | 1.626 | 1.819 |
| tt, L +10 % | 1.042 | 1.715 | 0.922 | | 1.523 |
| ss_cold, L -10 % | 1.406 | no lock | 1.471 | 1.866 | 1.707 |
| ss_cold, L +10 % | 1.623 | 1.774 | 1.222 | 1.748 | 1.664 |
| ss_hot, L -10 % | 1.396 | no lock | | | no lock (-19.0 mV) |
| ss_hot, L +10 % | 1.459 | 2.0 | | | 1.956 (-14.3 mV) |
| ff_cold, L -10 % | 0.956 | no lock | 1.106 | 1.365 | 1.47 |
| ff_cold, L +10 % | 0.85 | 1.329 | 0.766 | | 1.0 |
| ss_hot, L +10 % from VDD | 1.464 | | | 1.807 | 1.73 |
| fs, 1.98 V, 85 C, L +10 % from VDD | 1.867 (73b3b97) | | | 1.722 | 1.558 |
| sf, 1.98 V, 85 C, L +10 % from VDD | | | | 1.776 | 1.425 |

"No lock" is a run whose detector average never stayed within 15 mV to the end of the preamble; the figure in parentheses is its residual average there. Empty cells were not run. Runs 1 and 2 each had a wiring fault (the notes on the steering node name and on the shared steering node), and run 2's good figures come from its fault, which pushed vctrl up at 4.6 V/us during the start-up hold.

With the faults mended, steering slewed at 1.1 to 1.2 V/us everywhere and halved the lock time at the hot low-R crossing. Everywhere else the pass ended 40 to 100 mV of detector average past the window edge, which the moderately inverted pair corrected slowly, and the timer handed over to the 6 uA step while 20 to 35 mV was left. Tracking then closed the rest with a time constant near 1.5 us, which missed the 2 us limit at ss_hot with L at -10 %. After the overshoot the pair with its 24 uA tail gave only 1.5 to 10 uA at -30 to -100 mV of average, which is what pointed at the pair's inversion level.

## A pair in weak inversion

The pair is now W=80 L=4, an inversion coefficient near 1.3 at 12 uA a side. Its linear range is about half the old one, so it switches fully once the detector average passes roughly 150 mV, and inside that its transconductance is about 2.5 times the old one. Its gates are four times larger, so the RF-CF dividers went from 15 and 45 kohm to 7.5 and 22.5 kohm to keep the RF-CF pole near 11 ns (14.0 MHz at tt on the ota_range bench, against 17.3 MHz before), which loads the Gilbert cell with 60 uA more in all and takes about 5 % off the eye. The same chain runs on that OTA and on the variants we ran on the way (lock in us, with the residual average where it matters):

| Case | d3efcaf | pair 80/4, 7.5 and 22.5 kohm (now) | pair 40/2 | pair 40/2, mirror 32/4 | pair 40/2, second RF-CF pole | pair 80/4, 15 and 45 kohm |
|---|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, low R and C, L -10 % | 1.934 | 1.163 | 1.165 | 1.156 | 1.154 | 1.143 |
| ss_cold, L -10 % | 1.406 | 1.222 | 1.475 | 1.506 | 1.616 | 1.554 |
| ss_cold, L +10 % | 1.623 | 1.206 | 1.285 | 1.281 | 1.55 | 1.459 |
| fs, 1.98 V, 85 C, L +10 % from VDD | 1.867 (-13.4 mV, 73b3b97) | 1.542 (-11.8 mV) | 1.549 (-13.7 mV) | no lock (-15.8 mV) | 1.447 (-12.3 mV) | 1.458 (-10.8 mV) |
| ff, 1.98 V, 85 C, low R and C, L +10 % from VDD | no lock (-24.3 mV) | 1.797 (-14.0 mV) | no lock (-15.6 mV) | no lock (-16.3 mV) | | 1.593 (-12.6 mV) |

The W=40 L=2 pair came first and was committed on its own, but at ff, 1.98 V, 85 C from VDD it could not lock: its shorter channel added to the OTA's systematic offset (the note on the static error), and L=4 took 1.6 to 3 mV of it back. With 15 and 45 kohm the slower RF-CF let the loop overshoot at ss_cold, so the dividers were halved. The second pole and the longer mirror each slowed the final approach at ss_cold as well. With the mirror at 32/4, a divider of 0.70 instead of 0.75 slowed ss_cold further (1.633 and 1.459 us) and gained 1.3 mV at fs, and a pair of 30/2 with that divider gave 1.644 and 1.535 us at ss_cold and 1.38 us at the crossing.

At ss_cold with L at +10 % the loop now slews at about 1.1 V/us from the start, and at the hot low-R crossing at 1.3 to 1.6 V/us while the average exceeds about 150 mV. Below that the approach is linear, so the loop does not slew at its full current all the way in to the near window's 40 mV. The sign-off run gives every corner's figures, and the crossed-corners note the crossings.
