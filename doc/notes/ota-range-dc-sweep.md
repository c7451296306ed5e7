# OTA range bench: the threshold sweep on the drawn OTA

With the OTA drawn, the ota_range bench took about 20 minutes at tt, against about 1.5 minutes on the schematic. The transient and the AC analysis took some 14 s. The rest was the DC sweep that reads the window comparators' thresholds, 1200 points at 0.5 mV. Under the kit's HSPICE-compatible parsing, which signoff selects for SKY130, every point of that sweep started dynamic gmin stepping (1199 of 1200 on the drawn OTA, 55 of 120 on the schematic at 5 mV steps), and on the drawn OTA the stepping often failed over to true gmin stepping, about 1 s a point.

The comparators' outputs change smoothly over several millivolts, so linear interpolation needs few points. On the drawn OTA at tt the near threshold read 38.1015 mV at 0.5 mV steps, 38.1066 mV at 2 mV steps and 38.1428 mV at 5 mV steps. The sweep now runs at 5 mV steps with KLU, which halved the time a point. The bench takes 84 s at tt on the drawn OTA, and every other figure is unchanged (divider ratio 0.734114, RF-CF pole 12.44 MHz, far thresholds 196.97 mV against 197.00 mV).
