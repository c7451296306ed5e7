# Crossed corners

The locked corners pair slow transistors with high R and C and fast ones with low R and C, and they reach 85 C only when slow. The crossings of the specification's ranges that they leave out are in `benches/crossings.toml`: eight that cross process, supply, temperature and passives, and the skewed process corners sf and fs with typical passives at 1.62 V and -40 C and at 1.98 V and 85 C. `make crossings` runs the block benches there and `make crossings-chain` the whole chain, L at -10 % from 0 V and L at +10 % from VDD. The limiter and the Gilbert cell are their extracted layouts, every other block is its schematic.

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
| sf_cold_low_vdd | sf, 1.62 V, -40 C, typical |
| fs_cold_low_vdd | fs, 1.62 V, -40 C, typical |
| sf_hot_high_vdd | sf, 1.98 V, 85 C, typical |
| fs_hot_high_vdd | fs, 1.98 V, 85 C, typical |

## Chain at every crossing

`make crossings-chain` on revision 98f147e, whose circuits are those of 51c2f3b (the OTA's pair at W=80 L=4). The residual is the detector's average over the last 200 ns of the preamble.

| Crossing | From 0 V, L -10 %: lock (us), errors, eye (mV), residual (mV) | From VDD, L +10 %: lock, errors, eye, residual | Worst ripple with 31 ones (mV) |
|---|---|---|---|
| ss_cold_high_vdd | 1.194, 0, 778, -1.9 | 1.166, 0, 766, -3.9 | 61.1 |
| ff_hot_low_vdd | 1.163, 0, 229, 6.8 | 1.728, 0, 252, -13.1 | 54.4 |
| ff_hot | 0.837, 0, 313, -0.9 | 1.797, 0, 325, -14.0 | 57.7 |
| ff_cold_high_rc | 1.152, 0, 746, -3.8 | 1.283, 0, 727, -5.5 | 67.9 |
| ss_cold_low_rc | 1.097, 0, 525, 1.5 | 0.784, 0, 507, 1.3 | 64.7 |
| ss_hot_low_rc | 1.186, 0, 385, 5.0 | 1.191, 0, 392, -5.0 | 58.2 |
| tt_high_rc | 0.980, 0, 732, -3.9 | 1.169, 0, 720, -4.4 | 62.7 |
| tt_low_rc | 0.940, 0, 474, -1.0 | 1.044, 0, 469, -4.0 | 69.3 |
| sf_cold_low_vdd | 1.085, 0, 630, 2.1 | 0.960, 0, 608, 2.5 | 71.3 |
| fs_cold_low_vdd | 1.097, 0, 633, -1.8 | 0.907, 0, 609, -1.6 | 58.2 |
| sf_hot_high_vdd | 0.849, 0, 604, -4.4 | 1.267, 0, 589, -6.5 | 70.9 |
| fs_hot_high_vdd | 0.858, 0, 579, -7.6 | 1.542, 0, 567, -11.8 | 57.4 |

Every run locks within 2 us and reads no bit errors over the PRBS7 or the 31 ones after it, and every ripple and margin row holds. The eye is least at ff, 1.62 V, 85 C (229 mV against 80 mV, the note on the detector swing over the passives).

Two aims of ours are missed at the hot fast crossings from VDD, where the lock point sits lowest (0.69 to 0.78 V) and furthest below the OTA mirror's diode. The residual average there is -11.8 to -14.0 mV against 7.5 mV (fs at 1.98 V, ff at 1.62 and 1.98 V, all 85 C), and -7.6 mV at fs from 0 V, and the last part of the approach is slow, so the lock at ff, 1.62 V, 85 C from VDD reads 1.728 us against our 1.6 us aim at the two hardest crossings. It is the OTA's systematic offset (the note on the static error), and both stand in `signoff/pending`. From 0 V, with L at -10 %, the same crossing locks in 1.163 us, which the sign-off run holds to 1.6 us as its own row.

## Before

The same chain from 0 V with L at -10 % on revision d3efcaf, whose OTA pair was W=20 L=4, at the crossings where it was run:

| Crossing | Lock | Eye | Residual |
|---|---|---|---|
| ff_hot_low_vdd | 1.934 us | 230 mV | 14.4 mV |
| ss_hot_low_rc | 1.637 us | 403 mV | 10.4 mV |
| sf_cold_low_vdd | 1.236 us | 668 mV | 0.5 mV |
| fs_cold_low_vdd | 1.254 us | 666 mV | -3.1 mV |
| sf_hot_high_vdd | 1.051 us | 635 mV | -2.5 mV |
| fs_hot_high_vdd | 1.050 us | 605 mV | -5.4 mV |

On d3efcaf, ff at 1.98 V and 85 C from VDD with L at +10 % did not lock (residual -24.3 mV), and fs there locked on revision 73b3b97 with 1.6 mV to spare (1.867 us, -13.4 mV).

Older runs at the two hardest crossings, with the timer at 300 and then 200 ns, are in the history of this note. The limiter's shortfall at the hot low-R crossings and the varactor's tuning gain there (566 MHz/V against 600 MHz/V) stand in `signoff/pending`.

## Block benches

The benches of `make crossings` at all twelve crossings: the limiter and the Gilbert cell on revision d2e7370, and the slicer, start-up, OTA range and varactor benches on 51c2f3b's circuits, run by hand in groups by bench rather than crossing by crossing. The blocks other than the OTA are the same in both.

| Crossing | Limiter, 34 over 62 mV at 2.25 GHz | Limiter stage 3 gain | Gilbert at 90 degrees | Slicer delay, duty error | Lock point and tuning gain, L -10 % | Lock point and tuning gain, L +10 % | Start-up, acquire at the end | Time to tracking |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high_vdd | 0.94 | 3.13 | 0.87 mV | 0.25 ns, 30 ps | 1.077 V, 1288 MHz/V | 0.937 V, 1395 MHz/V | 0.999 vdd | 262 ns |
| ff_hot_low_vdd | 0.64 | 1.65 | -0.17 mV | 0.24 ns, -3 ps | 0.986 V, 562 MHz/V | 0.746 V, 1031 MHz/V | 0.999 vdd | 155 ns |
| ff_hot | 0.67 | 1.72 | 0.09 mV | 0.24 ns, 50 ps | 0.986 V, 562 MHz/V | 0.746 V, 1030 MHz/V | 0.999 vdd | 182 ns |
| ff_cold_high_rc | 0.91 | 2.90 | 0.85 mV | 0.21 ns, 37 ps | 1.037 V, 1286 MHz/V | 0.895 V, 1344 MHz/V | 0.999 vdd | 219 ns |
| ss_cold_low_rc | 0.89 | 2.33 | 0.39 mV | 0.29 ns, -9 ps | 1.159 V, 937 MHz/V | 1.006 V, 1639 MHz/V | 0.999 vdd | 195 ns |
| ss_hot_low_rc | 0.77 | 1.95 | -0.25 mV | 0.32 ns, -38 ps | 1.032 V, 565 MHz/V | 0.792 V, 1054 MHz/V | 0.999 vdd | 185 ns |
| tt_high_rc | 0.88 | 2.71 | 0.37 mV | 0.25 ns, 17 ps | 0.962 V, 936 MHz/V | 0.779 V, 1037 MHz/V | 0.999 vdd | 219 ns |
| tt_low_rc | 0.82 | 2.12 | 0.27 mV | 0.25 ns, 24 ps | 1.069 V, 679 MHz/V | 0.870 V, 1258 MHz/V | 0.999 vdd | 186 ns |
| sf_cold_low_vdd | 0.91 | 2.70 | 0.58 mV | 0.28 ns, -15 ps | 1.150 V, 1094 MHz/V | 1.008 V, 1562 MHz/V | 0.999 vdd | 159 ns |
| fs_cold_low_vdd | 0.90 | 2.67 | 0.47 mV | 0.25 ns, 3 ps | 1.041 V, 1042 MHz/V | 0.899 V, 1558 MHz/V | 0.999 vdd | 236 ns |
| sf_hot_high_vdd | 0.83 | 2.32 | 0.26 mV | 0.25 ns, 32 ps | 0.995 V, 713 MHz/V | 0.772 V, 988 MHz/V | 0.999 vdd | 179 ns |
| fs_hot_high_vdd | 0.80 | 2.27 | -0.11 mV | 0.26 ns, 33 ps | 0.887 V, 692 MHz/V | 0.664 V, 987 MHz/V | 0.999 vdd | 246 ns |

The start-up figure is the least share of vdd on the coarse detector's acquire output after ramps of 200 ns and 20 us, with the bias current steady or rising with the supply. Time to tracking is from ota_range with a quiet input, at the crossing's own temperature.

Two blocks fall short where the load resistors are low and the devices hot. The limiter's stages lose gain with R (stage 3 falls to 1.65), so at ff, 85 C, 1.62 V the output at 34 mV is only 0.64 of the output at 62 mV, where the drawn block holds at least 0.84 on its own bench at the locked corners. The varactor sits near the top of its C-V curve at low C and L -10 %, so its tuning gain is 562 MHz/V against the 600 MHz/V budget. Neither was mended, and both stand in `signoff/pending`. Every block works at every crossing, and the coarse detector comes up acquiring and reaches tracking within 262 ns everywhere.
