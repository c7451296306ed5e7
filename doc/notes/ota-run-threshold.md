# Coarse detector leaves tracking on a long run

With the leave threshold at about 150 mV (at the detector), the ota_range testbench at ff_cold put the threshold at 149 mV, while the 300 ns average of 120 ns of one tone (24 ones) reached 154 mV. Low resistance and low capacitance shorten the average to about 240 ns. A hand run with 24 mismatch samples at ss_cold also showed a 15 mV spread of the far thresholds, mostly from the small tail mirrors.

The far comparators now have a 20 uA tail (W=4.4) with a 12.4 kohm source resistor, and all four comparators use W=8 L=2 inputs and W=4 L=4 lvt loads. The leave threshold is 198 mV at tt and 173 mV at ff_cold, and the spread under mismatch dropped to 9.7 mV. The margin at ff_cold is 22 mV, a little over 2 sigma.
