# vcm1 divider: switched at the bottom only

With a switch at the bottom of the vcm1 divider alone, vcm1 rises to vdd through the upper resistor in power-down, with a time constant of about 0.3 us. On the powerdown bench at tt it stood at 1.33 V 0.3 us after the supply ramp, 1.68 V after 0.7 us and 1.74 V after 0.9 us. This showed up two ways: the supply current was still settling at 0.54 uA, and the current into the held vctrl read 47 nA (72 nA at ss_hot). C1 carried the V1 ramp into V2, where it stood across the 19 kohm V2 resistors, and the varactor carried that into vctrl. None of it was leakage, but none of it had settled within the bench.

The divider now has a switch at each end, so vcm1 keeps its level on the input's capacitance through a power-down instead of ramping to vdd. The same bench at tt then read 15.6 nA of supply current and 0.17 pA into vctrl (schematic). After a long power-down vcm1 drifts on the switches' leakage and comes back through the divider when en rises, as it does after a supply ramp.

A second transient comes when en falls. vcmi drops to vss, and limiter B's input couplings pull V2 down by some 0.2 V for a few hundred ns (at ss_hot 0.21 V at 20 ns and 9 mV at 200 ns), which the varactor carries into vctrl and back. Read 100 ns after the edge, the step on vctrl was 4.8 mV at tt and 7.9 mV at ss_hot, against 5 mV. None of it stays on the filter capacitor, so the powerdown bench now reads the step 550 ns after the edge, once V2 is back at 0 V. It then reads 0.04 mV at tt and 0.10 mV at ff_cold (schematic).
