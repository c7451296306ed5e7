# The fast average barely switched in at ss_cold

While acquiring, a switch puts a second resistor beside each average resistor so that the average comes back inside the near window soon after lock. The switch was an nfet (W=1 L=0.15) with its gate on acquire and a pfet_01v8 (W=2 L=0.15) with its gate on track. Both sit near 1 V, the common mode of the divided detector, so at ss_cold the nfet had 0.6 V of gate drive and the pfet's threshold was raised by body effect to nearly its gate drive. In the ota_range testbench at ss_cold, after a full-scale input was taken away, the average decayed with about 290 ns instead of 100 ns, and the OTA still had its 24 uA tail 900 ns after the input was taken away.

The pfet of each switch is now pfet_01v8_lvt, W=4 L=0.35. With the 300 kohm tracking resistors and the 57 kohm fast path, the same step now decays with about 175 ns at ss_cold and 105 ns at ff_cold, and tracking follows 824 and 546 ns after the input is taken away (`handover_ns` of `signoff sim signoff/daufsk.toml ota_range --corner CORNER`, schematic). The rest of the ss_cold figure is the timer's 355 ns.
