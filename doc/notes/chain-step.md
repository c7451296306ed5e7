# The chain's transient cost twice what CI could carry

A clean-clone .ci/run at revision dbc0e2e took 46.9 minutes and 244 CPU-minutes on the 8-core machine, against 30 minutes and 150 CPU-minutes. The 14 chain transients were most of it. A chain run alone at tt took 656 s of CPU: 283,407 time points, every one at the 10 ps limit the deck set, and about 3 Newton iterations a point, two thirds of the time in loading the 134 MOSFETs. The truncation error never asked for a smaller step, so the step limit set the cost.

Gear's second order is what made a larger step look expensive in accuracy: at 22 points a carrier period it damps the 2 GHz signals. The trapezoidal rule does not damp; it only warps frequency, by about (omega h)^2 / 12. Runs of the committed chain deck at tt with L nominal (run.sp of `signoff sim signoff/daufsk.toml chain --corner tt --at lerr=0 --at start_high=0`, with only the `.tran` step and the method changed; limiter and Gilbert cell extracted, other blocks schematic), each alone on the machine:

| Method, step | Time points | CPU | Lock | Eye | Ripple | vctrl at lock | Supply current |
|---|---|---|---|---|---|---|---|
| gear, 5 ps (reference) | 565,406 | 1135 s | 1.035 us | 654.3 mV | 25.37 mV | 0.9204 V | 9.430 mA |
| gear, 10 ps (as it was) | 283,407 | 656 s | 1.043 us | 634.9 mV | 24.49 mV | 0.9136 V | 9.259 mA |
| trap, 10 ps | 283,406 | 654 s | 1.043 us | 637.1 mV | 24.45 mV | 0.9201 V | 9.261 mA |
| trap, 20 ps | 142,407 | 334 s | 1.035 us | 648.2 mV | 24.95 mV | 0.9130 V | 9.374 mA |
| trap, 25 ps | 114,257 | 268 s | 1.039 us | 637.8 mV | 24.61 mV | 0.9082 V | 9.271 mA |
| trap, 30 ps | 95,718 | 236 s | 1.043 us | 636.3 mV | 24.64 mV | 0.9022 V | 9.265 mA |

At the two corners that set the worst figures, L at +10 %, from 0 V (the same kind of runs):

| Case | Method, step | CPU | Lock | Eye | Ripple | Ripple with 31 ones | vctrl at lock |
|---|---|---|---|---|---|---|---|
| ss_cold | gear, 10 ps | 651 s | 1.616 us | 774.6 mV | 23.35 mV | 54.68 mV | 0.9381 V |
| ss_cold | trap, 20 ps | 337 s | 1.616 us | 774.8 mV | 23.24 mV | 54.42 mV | 0.9376 V |
| ff_cold | gear, 10 ps | 643 s | 0.860 us | 533.8 mV | 27.69 mV | 71.70 mV | 0.9665 V |
| ff_cold | trap, 20 ps | 344 s | 0.862 us | 535.1 mV | 27.62 mV | 71.65 mV | 0.9661 V |

Fix: the chain deck runs the trapezoidal rule at 20 ps. Against the 5 ps reference it is no further off than gear at 10 ps was (eye 1 % low instead of 3 %, vctrl 7 mV low as before, lock the same) for half the time points and half the CPU. The vctrl shift grows as the square of the step (7, 12 and 18 mV at 20, 25 and 30 ps), so 20 ps was kept and the larger steps were not. The offset deck and the loop's detector-gain transients take the same method and step: two offset samples at ss_cold read 11.888 and 21.905 MHz of centre error instead of 11.908 and 22.089 MHz, and the loop at tt 81.46 degrees instead of 81.5, with 30 instead of 43 s and 42 instead of 58 s of CPU. Every other bench keeps gear, set for all runs in signoff/daufsk.toml. The method and KLU sit in one include, benches/integration.inc, and each deck keeps its 20 ps in its own `.tran` line.

The error is larger where the devices are fast and hot. At the crossing of ff, 1.62 V and 85 C with low R and C and L at -10 % (`signoff sim benches/crossings.toml chain --corner ff_hot_low_vdd --at lerr=-0.1 --at start_high=0`, revision 74d9d49, alone on the machine):

| Method, step | CPU | Lock | Eye | Ripple | Margin | vctrl at lock | Detector average |
|---|---|---|---|---|---|---|---|
| gear, 5 ps (reference) | 988 s | 1.764 us | 250.3 mV | 25.35 mV | 0.677 V | 0.9183 V | 12.25 mV |
| gear, 10 ps | 548 s | 1.840 us | 236.6 mV | 23.77 mV | 0.694 V | 0.9031 V | 13.30 mV |
| trap, 20 ps | (in a batch of five) | 1.934 us | 230.2 mV | 22.66 mV | 0.701 V | 0.8969 V | 14.35 mV |

Both larger steps read vctrl low there, by 15 and 21 mV, and so the lock later and the eye smaller than the reference: pessimistic for the lock and the eye, optimistic by 17 and 24 mV for the control margin, whose worst value at the locked corners is 0.53 V against 0.2 V. The lock there is ill-conditioned (the crossed-corners note), so the 170 ns are mostly the slope of the detector average at the 15 mV of the lock condition. A 15 ps step would cost a third more CPU on every chain run, which the CI budget does not carry, and it was not run.

Not done: the trapezoidal rule can ring on a sharp edge; the slicer output and the start-up switch of the rows that start from VDD are the sharpest edges in the chain, and the bit counts and lock figures above and in the sign-off run are what was checked for it. The run-length bench (`make run-length`) takes the same method and step; its results on revision 74d9d49 are within 1.9 mV of the earlier ones, which were on the schematic with the 300 ns timer and gear at 10 ps (the note on the longest run of one tone).
