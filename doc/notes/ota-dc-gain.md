# OTA systematic offset from low gain

With a W=20 L=1 input pair and a W=6 L=1.5 mirror, the OTA's input offset moved with vctrl by about 15 mV/V at the detector. A hand run at ss_cold with the output held by a source (outside signoff) gave 3.7 mV at 1.1 V and 20 mV at 1.5 V, which is 4 to 23 MHz of centre error.

The pair runs in weak inversion, where the drain conductance comes from DIBL, so the gain stayed near 100 and lengthening the pair from L=1 to L=2 barely helped.

The pair is now W=20 L=4 and the mirror W=16 L=2. The same run gives 1.3 mV at 1.0 V, 2.4 mV at 1.1 V and 5.1 mV at 1.3 V. Above VDD - 0.2 V the mirror leaves saturation, and the offset rises again to 14 mV at 1.5 V.
