# Warm start

When en rises after a power-down, vctrl is still near the last lock point on the filter capacitor. The tails come back within tens of ns, the coarse detector's start-up hold releases, and the loop tracks from where it stopped, so a packet after the first needs only a 1 us preamble. The wake bench checks this at every locked corner with L at -10 % and +10 %, starting vctrl 50 mV either side of the lock point that the chain reports for the same corner and tank.

## Bench

`benches/wake.tcl` is a command bench. It reads the corner, `lerr` and the start offset (`offset`, +0.05 or -0.05 V), looks up the chain's vctrl at lock in `tests/cases/chain_lock_points.csv`, writes a deck from the top level, `benches/wake.inc` and the cells that signoff gives it, and runs ngspice in the run folder. The deck uses the chain's includes for the source, the tank and the integration (trapezoidal rule at 20 ps). It exits with an error when ngspice fails, its log shows an error or the table is missing.

| Time | What happens |
|---|---|
| 0 to 200 ns | The supply ramps with en low. vctrl is held at the lock point plus the offset through the start switch, from a source that ramps with the supply |
| 300 ns | en rises, from a PWL source through `sky130_fd_sc_hd__buf_2`. The start switch lets go and the wake packet starts |
| 0.3 to 1.3 us | 1 us of 1010 preamble |
| 1.3 to 1.935 us | PRBS7 |
| 2.0 us | end of the run |

hold is tied low by `sky130_fd_sc_hd__conb_1`. The FSK source runs throughout and sends the tone of a zero until the packet starts (`tests/cases/wake_packet.inc`, from `tcl/stimulus.tcl --wake`). Nothing keeps a sleeping receiver's input quiet, and a tone through the front end while the tails come back is the more general case.

## Figures

The lock search is `measure::wake_lock_time`. While the tails are off, both detector outputs sit at vdd and vctrl stands still, so the chain's lock condition holds from the moment en rises, even with a bias that never comes back. The search therefore starts at the first time after en rises at which the slicer input (detn minus detp) swings by more than 80 mV peak to peak over the two bit times before it. Two bit times hold a whole one and a whole zero of the 1010 preamble at any data latency, where one bit time can straddle an edge and see half the swing. From there to the end of the preamble the chain's condition applies, with the detector's 200 ns average within 15 mV of zero and vctrl within 50 mV of its mean over the last 200 ns of the preamble. The lock time counts from en's edge at half the supply, and a run whose swing never returns or that never locks reports its full length from en, 1.7 us.

| Figure | Meaning |
|---|---|
| wake_lock_us | lock time from en rising, with the swing rule |
| wake_bit_errors | errors over the PRBS7 at the best single latency, as the chain counts them |
| wake_eye_mv | slicer-input eye over the PRBS7 |
| wake_vctrl_lock_v | vctrl's mean over the last 200 ns of the preamble |
| wake_swing_ns | time from en rising until the swing is back |
| wake_det_avg_mv | detector's mean over the last 200 ns of the preamble |

## Results

| Corner | L | Offset | Chain lock point (V) | vctrl held (V) | Lock from en, fc7338d (us) | Lock from en, 691733c (us) | Errors, 691733c | Eye, 691733c (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | -10 % | -50 mV | 1.015 | 0.965 | 0.492 | 0.492 | 0 | 647 |
| tt | -10 % | +50 mV | 1.015 | 1.065 | 0.783 | 0.643 | 0 | 647 |
| tt | +10 % | -50 mV | 0.834 | 0.784 | 0.553 | 0.552 | 0 | 639 |
| tt | +10 % | +50 mV | 0.834 | 0.884 | 0.793 | 0.632 | 0 | 640 |
| ss_cold | -10 % | -50 mV | 1.077 | 1.027 | 0.572 | 0.572 | 0 | 794 |
| ss_cold | -10 % | +50 mV | 1.077 | 1.127 | 0.795 | 0.653 | 0 | 795 |
| ss_cold | +10 % | -50 mV | 0.937 | 0.887 | 0.524 | 0.524 | 0 | 775 |
| ss_cold | +10 % | +50 mV | 0.937 | 0.987 | 0.745 | 0.603 | 0 | 775 |
| ss_hot | -10 % | -50 mV | 0.910 | 0.860 | 0.361 | 0.361 | 0 | 743 |
| ss_hot | -10 % | +50 mV | 0.910 | 0.960 | not locked (1.700) | 0.842 | 0 | 744 |
| ss_hot | +10 % | -50 mV | 0.692 | 0.642 | 0.358 | 0.351 | 0 | 726 |
| ss_hot | +10 % | +50 mV | 0.692 | 0.742 | not locked (1.700) | 0.904 | 0 | 729 |
| ff_cold | -10 % | -50 mV | 1.114 | 1.064 | 0.503 | 0.503 | 0 | 555 |
| ff_cold | -10 % | +50 mV | 1.114 | 1.164 | 0.613 | 0.523 | 0 | 555 |
| ff_cold | +10 % | -50 mV | 0.966 | 0.916 | 0.442 | 0.442 | 0 | 535 |
| ff_cold | +10 % | +50 mV | 0.966 | 1.016 | 0.574 | 0.472 | 0 | 535 |

The first lock column is `make wake` on revision fc7338d, 16 runs two at a time, each about 3.5 minutes of ngspice. The second is `make wake` on revision 691733c, which adds the wake hold to the coarse detector (see the note on the slow approach from above at ss_hot), three runs at a time. The lock points come from chain runs on fc7338d from 0 V (`signoff sim signoff/daufsk.toml chain --corner CORNER --at lerr=LERR --at start_high=0`, one for each corner and tank end), written into the table by `tcl/lock_points.tcl`. In all of them the limiter and the Gilbert cell were extracted and the OTA, bias, slicer and discriminator were schematic, as in the chain.

Every run gave zero errors, and the eye matches the chain's at the same corner and tank within 7 mV. The swing is back 30 ns (ff_cold) to 69 ns (ss_cold) after en rises. On fc7338d fourteen of the sixteen runs locked within 1 us of en, and the two misses were at ss_hot with vctrl starting above the lock point. With the wake hold every run locks within 1 us, the slowest at ss_hot with L at +10 % from above, 0.904 us.

Starting below the lock point is the faster side everywhere, by 0.1 to 0.3 us at tt, ss_cold and ff_cold. For about 100 ns after the tails return, the detector reads well above where vctrl puts it, whichever side vctrl starts on. From below, that adds to the error and keeps the loop acquiring. From above, it holds vctrl back until the loop has gone over to its slower tracking step.

In these runs the swing rule changes nothing. The chain's lock condition, searched from en rising without it, gives the same 16 lock times, because the loop moves as soon as the tails are back. It is there for a front end that does not come back, which the chain's condition alone would read as locked about 200 ns after en.

On revision 51c2f3b, with the OTA's pair at W=80 L=4, `make wake` locked all sixteen runs within 0.653 us of en (ss_hot, L at +10 %, from above), with no bit errors. The fastest is ff_cold from above with L at +10 %, 0.351 us. The starts come from the lock-point table of the older OTA, which lies within 3.4 mV of the new lock points.
