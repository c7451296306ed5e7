# Coarse detector comparators: outputs pulled low in power-down

The first power-down cut pulled each window comparator's output low, its outside state, so that the timer would reset to acquiring. The powerdown bench read 197 uA of supply current at tt with en at 0.

With the tails off, both detector outputs and both averages sit at vdd, so both input devices of every comparator are fully on. An output held low then pulls the mirror's current from vdd through the diode, one input device, the source resistor and the other input device. Each near comparator drew 53 uA and each far comparator 46 uA.

The outputs are now pulled high in power-down, inside the window, so every node of each comparator sits at vdd and none conducts. The start-up hold is held at vdd by its own pfet, which keeps the timer at vss, so the OTA still wakes up acquiring. The same bench then read 15.6 nA at tt (schematic).
