# OTA static error at fs, 1.98 V, 85 C

At fs, 1.98 V, 85 C with typical passives and L at +10 % from VDD, the chain on revision 73b3b97 stood still at vctrl 0.687 V with the detector's 200 ns average at -13.4 mV, 1.6 mV inside the 15 mV lock tolerance. The OTA reaches down to 0.37 V there, so the window's floor is not the cause. The five-transistor OTA's output and its mirror's diode node sit at different voltages, and the output conductance of the mirror and of the pair turns that difference into an input offset. At fs and 1.98 V the lvt mirror's diode sits at 1.65 V, about 1 V above the lock point.

We measured that offset with the pair, the mirror and a 6 uA tracking tail on their own, the output held by a source and the input swept for zero output current (a hand run of a scratch deck through `signoff sim`, schematic, not a bench of the project). In mV at the detector, after the divider:

| Pair W/L, mirror W/L, divider | fs, 1.98 V, 85 C, 0.7 V | 0.9 V | sf, 1.98 V, 85 C, 0.7 V | ss_cold, 1.3 V |
|---|---|---|---|---|
| 20/4, 16/2, 0.75 (d3efcaf) | -11.7 | -8.7 | | 5.0 |
| 20/4, 32/4, 0.75 | -8.6 | -6.0 | | 3.7 |
| 20/4, 64/8, 0.75 | -6.9 | -4.7 | | 3.0 |
| 40/2, 16/2, 0.75 (now) | -15.5 | -11.0 | | 6.0 |
| 40/2, 32/4, 0.75 | -12.8 | -8.6 | -14.0 | 5.0 |
| 40/2, 32/4, 0.65 | -11.0 | -8.4 | -8.3 | 5.0 |
| 80/4, 64/8, 0.65 | -6.5 | -4.9 | -5.0 | 3.1 |

Lengthening the mirror helps most in this measurement, and a lower input common mode helps at sf, where the output device sits near the edge of saturation at 0.7 V. The chain does not follow it, though. On the chain at fs, 1.98 V, 85 C, L at +10 % from VDD (working copies of the OTA, the runs of the note on the acquisition slew), the residual average at the end of the preamble was:

| OTA | Residual | Lock |
|---|---|---|
| pair 40/2, mirror 16/2, divider 0.75 (now) | -13.7 mV | 1.549 us |
| pair 40/2, mirror 32/4 | -15.8 mV | no lock |
| pair 40/2, mirror 32/4, divider 0.70 | -14.5 mV | 1.539 us |
| pair 60/3, mirror 48/6, divider 0.70, no RF-CF capacitor | -18.3 mV | no lock |
| pair 40/2, mirror 32/4, second RF-CF pole | -14.5 mV | 1.426 us |
| pair 40/2, mirror 16/2, second RF-CF pole | -12.3 mV | 1.447 us |

A larger mirror made the chain's residual worse where it made the held-output offset better. With the mirror at 32/4 the chain reads 3 mV beyond the held-output figure at its lock point, with 16/2 about 2 mV inside it, so the larger mirror adds an offset that only the running chain shows. We take it as a dynamic offset: the preamble drives the pair hard in each bit, and the mirrored half follows through the mirror's pole while the other half does not. Three sizings of the mirror and pair, a lower divider and a second RF-CF pole each left the residual at fs above 12 mV, against the 7.5 mV aim, so it stands in `signoff/pending` with its figure. The lock there is within 1.6 us on the current OTA. A next attempt should measure the dynamic part on its own, with the preamble's waveform at the OTA's input and the output held at the lock point.
