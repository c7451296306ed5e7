# OTA tail currents below plan

The first cut sized the tail legs at 5 uA/um (W=1.2 for 6 uA, W=3.6 for 18 uA). The ota_range testbench at tt gave 1.03 V/us while acquiring and 0.23 V/us while tracking instead of 1.2 and 0.3 V/us.

Narrow nfets carry less than their share of the master diode's current. Below about 2 um a device loses some 0.4 um of width, so W=1.2 gives 4.6 uA and W=3.6 gives 16 uA at tt.

The widths now follow the measured current (W=1.5 for 6 uA, W=4.1 for 18.7 uA), and the comparator and timer tails were checked the same way. Any block with small mirror legs will see the same shortfall.
