# Crossed corners

The locked corners pair slow transistors with high R and C and fast ones with low R and C, and they reach 85 C only when slow. We ran each block's shortest bench at the crossings that the specification's ranges allow, then the whole chain at the two crossings that the block benches showed to be hardest. The corners are in `benches/crossings.toml`, and `make crossings` runs the block benches. The limiter and the Gilbert cell are their extracted layouts, every other block is its schematic.

| Crossing | Process, supply, temperature, R and C |
|---|---|
| ss_cold_high_vdd | ss, 1.98 V, -40 C, high |
| ff_hot_low_vdd | ff, 1.62 V, 85 C, low |
| ff_hot | ff, 1.98 V, 85 C, low |
| ff_cold_high_rc | ff, 1.98 V, -40 C, high |
| ss_cold_low_rc | ss, 1.62 V, -40 C, low |
| ss_hot_low_rc | ss, 1.62 V, 85 C, low |
| tt_high_rc | tt, 1.8 V, 27 C, high |
| tt_low_rc | tt, 1.8 V, 27 C, low |

## Block benches

| Crossing | Limiter, 34 over 62 mV at 2.25 GHz | Limiter stage 3 gain | Gilbert at 90 degrees | Slicer delay, duty error | Lock point and tuning gain, L -10 % | Lock point and tuning gain, L +10 % | Start-up, acquire at the end | Time to tracking |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high_vdd | 0.94 | 3.13 | 0.87 mV | 0.23 ns, 21 ps | 1.081 V, 1182 MHz/V | 0.942 V, 1457 MHz/V | 0.999 vdd | 377 ns |
| ff_hot_low_vdd | 0.64 | 1.65 | 0.44 mV | 0.23 ns, -9 ps | 0.996 V, 566 MHz/V | 0.752 V, 1041 MHz/V | 0.999 vdd | 227 ns |
| ff_hot | 0.67 | 1.72 | 0.43 mV | 0.22 ns, 39 ps | 0.996 V, 567 MHz/V | 0.752 V, 1041 MHz/V | 0.999 vdd | 262 ns |
| ff_cold_high_rc | 0.91 | 2.90 | 0.07 mV | 0.20 ns, 31 ps | 1.037 V, 1286 MHz/V | 0.895 V, 1345 MHz/V | 0.999 vdd | 319 ns |
| ss_cold_low_rc | 0.89 | 2.34 | 0.62 mV | 0.27 ns, -17 ps | 1.160 V, 937 MHz/V | 1.006 V, 1640 MHz/V | 0.999 vdd | 284 ns |
| ss_hot_low_rc | 0.77 | 1.95 | 0.51 mV | 0.30 ns, -45 ps | 1.033 V, 566 MHz/V | 0.792 V, 1055 MHz/V | 0.999 vdd | 267 ns |
| tt_high_rc | 0.88 | 2.72 | 0.79 mV | 0.23 ns, 9 ps | 0.962 V, 935 MHz/V | 0.779 V, 1037 MHz/V | 0.999 vdd | 322 ns |
| tt_low_rc | 0.82 | 2.12 | 0.52 mV | 0.23 ns, 13 ps | 1.070 V, 680 MHz/V | 0.870 V, 1259 MHz/V | 0.998 vdd | 265 ns |

The start-up figure is the least share of vdd on the coarse detector's acquire output after ramps of 200 ns and 20 us, with the bias current steady or rising with the supply. Time to tracking is from ota_range with a quiet input, at the crossing's own temperature.

Two blocks fall short where the load resistors are low and the devices hot. The limiter's stages lose gain with R (stage 3 falls to 1.65), so at ff, 85 C, 1.62 V the output at 34 mV is only 0.64 of the output at 62 mV, where the drawn block holds at least 0.82 on its own bench at the locked corners. The varactor sits near the top of its C-V curve at low C and L -10 %, so its tuning gain is 566 MHz/V against the 600 MHz/V budget. Neither was mended, and both stand in `signoff/pending`. Every other block works at every crossing, and the coarse detector comes up acquiring and reaches tracking within 377 ns everywhere.

## Chain at the two hardest crossings

We ran the chain from 0 V at ff_hot_low_vdd (weakest limiter and least tuning gain) and ss_hot_low_rc (the slow counterpart, with the slicer's largest duty error), each with L at -10 % and +10 %, with `signoff sim benches/crossings.toml chain --corner ff_hot_low_vdd,ss_hot_low_rc --at lerr=-0.1,0.1 --at start_high=0`. The first runs were made before the acquisition timer was shortened from 300 to 200 ns (see the note on the late handover), with gear at 10 ps:

| Crossing, L error | Lock | Errors | Eye | Ripple | Ripple with 31 ones | Margin | Detector average |
|---|---|---|---|---|---|---|---|
| ff_hot_low_vdd, -10 % | 1.722 us | 0 | 238 mV | 23.0 mV | 33.4 mV | 0.689 V | 11.8 mV |
| ff_hot_low_vdd, +10 % | 1.376 us | 0 | 256 mV | 20.9 mV | 38.8 mV | 0.727 V | 4.3 mV |
| ss_hot_low_rc, -10 % | 1.614 us | 0 | 402 mV | 22.2 mV | 47.2 mV | 0.604 V | 8.7 mV |
| ss_hot_low_rc, +10 % | 1.287 us | 0 | 407 mV | 20.5 mV | 51.2 mV | 0.787 V | -0.1 mV |

The same command on revision 74d9d49 (200 ns timer, 40 kohm fast path, trapezoidal rule at 20 ps), limiter and Gilbert cell extracted:

| Crossing, L error | Lock | Errors | Eye | Ripple | Ripple with 31 ones | Margin | Detector average |
|---|---|---|---|---|---|---|---|
| ff_hot_low_vdd, -10 % | 1.934 us | 0 | 230 mV | 22.7 mV | 31.6 mV | 0.701 V | 14.4 mV |
| ff_hot_low_vdd, +10 % | 1.415 us | 0 | 253 mV | 21.2 mV | 37.7 mV | 0.720 V | 6.8 mV |
| ss_hot_low_rc, -10 % | 1.619 us | 0 | 404 mV | 22.7 mV | 47.3 mV | 0.609 V | 10.1 mV |
| ss_hot_low_rc, +10 % | 1.282 us | 0 | 413 mV | 20.9 mV | 51.6 mV | 0.785 V | 1.1 mV |

Every row of the specification holds there, so no crossing got a row of its own. The lock at ff_hot_low_vdd with L at -10 % has the least margin we have seen, 66 ns under the 2 us limit. There the loop hands over to tracking early, at the 40 mV leave threshold, and then closes the rest on the 6 uA step with a time constant of about 1.2 us (20 pF over a tracking transconductance of about 50 uS and a detector gain from vctrl of only about 0.3 V/V, from the 566 MHz/V tuning gain and the weak limiter). The detector average falls by only about 1 mV every 100 ns as it crosses the 15 mV of the lock condition, so the lock time there is ill-conditioned: the same run on the same revision with gear at 10 ps read 1.84 us (detector average 13.3 mV, vctrl at lock 0.903 V against 0.897 V), and with gear at 5 ps 1.764 us (12.3 mV, 0.918 V, eye 250 mV). The integration error there is larger than at the locked corners and makes the lock later and the eye smaller than the 5 ps run does (the note on the chain's step has the comparison).

The only circuit change between the two revisions is the OTA's shorter timer and faster acquiring average (200 ns and 40 kohm, for the late handover at ss_cold), which moved it from 1.72 to 1.84 us at the same integration. It is a crossing and not a locked corner, the row holds, and it is not mended here; its cause is the same tuning gain that stands in `signoff/pending` as varactor_tuning_gain and the limiter's gain there (crossing_limiter_hot_low_r).
