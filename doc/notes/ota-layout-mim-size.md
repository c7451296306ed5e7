# OTA layout: filter capacitor plates larger than the MIM generator draws

The schematic's filter capacitor is two 68.8 by 68.8 um MIMs (XC3 and XC4, 19 pF together), and the wake capacitor XC8 one 32 by 32 um MIM. The kit's MIM generator draws at most 30 um on a side. Asked for w 68.8 l 68.8, it gave a 30 by 30 um cell without a message, about a fifth of the capacitance.

The filter capacitor is now twelve 28 by 28 um units, XC3 and XC4 with m=6 each, and XC8 two 22.6 um units with m=2. The schematic carries the same split, so LVS compares like with like. Twelve units have 0.6 % less plate area than the two large plates and 2.4 times their perimeter, and with the kit's MIM model the total is 0.2 % above the old 19.04 pF at nominal and 0.7 % above it at the high capacitance corner. XC8 is 0.25 % above its old value.
