# OTA mirror slows the falling slew

A W=12 L=6 lvt mirror, tried for gain, made vctrl fall at 0.25 V/us while tracking and rise at 0.31 V/us (ota_range testbench, tt). When the diode-side input device turns off, only the diode's own falling current charges the large mirror gate, so the output device turns off late.

The mirror is now W=16 L=2, which gives 0.29 V/us falling and 0.31 V/us rising at tt. The small asymmetry that remains comes from the same effect.
