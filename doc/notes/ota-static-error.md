# OTA static error at fs, 1.98 V, 85 C

At fs, 1.98 V, 85 C with typical passives and L at +10 % from VDD, the chain on revision 73b3b97 stood still at vctrl 0.687 V with the detector's 200 ns average at -13.4 mV, 1.6 mV inside the 15 mV lock tolerance. The OTA reaches down to 0.37 V there, so the window's floor is not the cause. The five-transistor OTA's output and its mirror's diode node sit at different voltages, and the output conductance of the mirror and of the pair turns that difference into an input offset. At fs and 1.98 V the lvt mirror's diode sits at 1.65 V, about 1 V above the lock point.

We measured that offset with the pair, the mirror and a 6 uA tracking tail on their own, the output held by a source and the input swept for zero output current (a hand run of a scratch deck through `signoff sim`, schematic, not a bench of the project). In mV at the detector, after the divider:

| Pair W/L, mirror W/L, divider | fs, 1.98 V, 85 C, 0.7 V | 0.9 V | sf, 1.98 V, 85 C, 0.7 V | ss_cold, 1.3 V |
|---|---|---|---|---|
| 20/4, 16/2, 0.75 (d3efcaf) | -11.7 | -8.7 | | 5.0 |
| 20/4, 32/4, 0.75 | -8.6 | -6.0 | | 3.7 |
| 20/4, 64/8, 0.75 | -6.9 | -4.7 | | 3.0 |
| 40/2, 16/2, 0.75 | -15.5 | -11.0 | | 6.0 |
| 80/4, 16/2, 0.75 (now) | -12.4 | -8.6 | | |
| 40/2, 32/4, 0.75 | -12.8 | -8.6 | -14.0 | 5.0 |
| 40/2, 32/4, 0.65 | -11.0 | -8.4 | -8.3 | 5.0 |
| 80/4, 32/4, 0.75 | -9.7 | -6.3 | | |
| 80/4, 64/8, 0.65 | -6.5 | -4.9 | -5.0 | 3.1 |

Lengthening the mirror helps most in this measurement, and a lower input common mode helps at sf, where the output device sits near the edge of saturation at 0.7 V. At ff, 1.98 V, 85 C with low R and C (lock point near 0.78 V) the same measurement at 0.8 V gave -9.0 mV for the old pair, -11.8 mV for W=40 L=2, -9.1 mV for W=80 L=4 and -7.0 mV for W=80 L=4 with the mirror at 32/4.

The chain does not follow the held-output figure closely. At fs, 1.98 V, 85 C with L at +10 % from VDD, and at ff, 1.98 V, 85 C, low R and C, with L at +10 % from VDD (working copies of the OTA, the runs of the note on the acquisition slew), the residual average at the end of the preamble was:

| OTA | fs, residual and lock | ff, residual and lock |
|---|---|---|
| pair 20/4, mirror 16/2, 15 and 45 kohm (d3efcaf) | -13.4 mV, 1.867 us (73b3b97) | -24.3 mV, no lock |
| pair 80/4, mirror 16/2, 7.5 and 22.5 kohm (now) | -11.8 mV, 1.542 us | -14.0 mV, 1.797 us |
| pair 80/4, mirror 16/2, 15 and 45 kohm | -10.8 mV, 1.458 us | -12.6 mV, 1.593 us |
| pair 80/4, mirror 32/4, 15 and 45 kohm | -13.0 mV, 1.435 us | -13.1 mV, 1.55 us |
| pair 40/2, mirror 16/2 | -13.7 mV, 1.549 us | -15.6 mV, no lock |
| pair 40/2, mirror 32/4 | -15.8 mV, no lock | -16.3 mV, no lock |
| pair 40/2, mirror 32/4, divider 0.70 | -14.5 mV, 1.539 us | |
| pair 40/2, mirror 16/2, divider 0.70 | -12.2 mV, 1.585 us | -16.5 mV, no lock |
| pair 60/3, mirror 48/6, divider 0.70, no RF-CF capacitor | -18.3 mV, no lock | |
| pair 40/2, mirror 16/2, second RF-CF pole | -12.3 mV, 1.447 us | |

A larger mirror made the chain's residual worse where it made the held-output offset better, and a faster RF-CF (7.5 against 15 kohm) added 1 to 1.4 mV, so part of the residual is dynamic: the preamble drives the pair hard in each bit, and the mirrored half follows through the mirror's pole while the other half does not. Mirror and pair sizes, a lower divider and a second RF-CF pole each left the residual at these two corners above 10 mV, against the 7.5 mV aim, so it stands in `signoff/pending` with its figures. Both now lock, within 1.6 us at fs and 1.8 us at ff, where ff from VDD did not lock on d3efcaf. A next attempt should measure the dynamic part on its own, with the preamble's waveform at the OTA's input and the output held at the lock point.
