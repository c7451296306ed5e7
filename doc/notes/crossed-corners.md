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

We ran the chain from 0 V at ff_hot_low_vdd (weakest limiter and least tuning gain) and ss_hot_low_rc (the slow counterpart, with the slicer's largest duty error), each with L at -10 % and +10 %. These runs use `signoff sim benches/crossings.toml chain --corner C --at lerr=E --at start_high=0`, and were made before the acquisition timer was shortened from 300 to 200 ns (see the note on the late handover), which only brings tracking earlier after lock.

| Crossing, L error | Lock | Errors | Eye | Ripple | Ripple with 31 ones | Margin | Detector average |
|---|---|---|---|---|---|---|---|
| ff_hot_low_vdd, -10 % | 1.722 us | 0 | 238 mV | 23.0 mV | 33.4 mV | 0.689 V | 11.8 mV |
| ff_hot_low_vdd, +10 % | 1.376 us | 0 | 256 mV | 20.9 mV | 38.8 mV | 0.727 V | 4.3 mV |
| ss_hot_low_rc, -10 % | 1.614 us | 0 | 402 mV | 22.2 mV | 47.2 mV | 0.604 V | 8.7 mV |
| ss_hot_low_rc, +10 % | 1.287 us | 0 | 407 mV | 20.5 mV | 51.2 mV | 0.787 V | -0.1 mV |

Every row of the specification holds there, so no crossing got a row of its own. The lock at ff_hot_low_vdd with L at -10 % (1.72 us) has the least margin we have seen, which is the slow tracking step on a tuning gain under 600 MHz/V.
