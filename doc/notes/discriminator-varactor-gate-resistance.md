# Varactor gate resistance, which no run sees

Each half of C2 is 60 poly fingers, 10.5 um by 0.35 um, and the generator contacts each finger at one end. The kit's pfet card has no gate resistance (rgatemod = 0) and our extraction is capacitance only, so no bench sees it. We estimate it by hand: poly at about 48 ohm a square gives 1.45 kohm a finger end to end, 480 ohm as a distributed line fed from one end, and 8 ohm for the 60 fingers of one half in parallel. With some 17 fF a finger, the varactor's Q at 2 GHz is then about 10.

To see what that costs, we put 8 ohm in series with each half's gate in a scratch copy of the schematic and ran the chain at tt with L error 0 (`signoff sim signoff/daufsk.toml chain`, limiter and Gilbert cell extracted, the other blocks as schematics with their wire estimates). Against the same run without the resistors:

| Figure | Without | With 8 ohm a half |
|---|---|---|
| eye | 657.2 mV | 552.3 mV |
| lock | 0.865 us | 0.888 us |
| vctrl at lock | 0.912 V | 0.933 V |
| ripple | 30.3 mV | 28.2 mV |
| detector residual | -4.09 mV | -3.92 mV |

Every row still holds there, with the eye 16 % lower. Contacting every finger at both ends would bring the resistance to about 2 ohm a half and the Q near 40, but the second set of gate contacts adds some 8 to 15 fF on each V2 node. That lowers the centre at vctrl = 0 by roughly 5 to 10 MHz, and the drawn block has only 4.7 MHz left above 2016 MHz there at ss_cold with L at +10 % and both limiters drawn. We keep the one-ended gates, and the eye rows carry the loss as a known gap between our runs and the silicon.
