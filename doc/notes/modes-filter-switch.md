# Filter capacitor switch: near threshold at ss_cold

The switch between the OTA and vctrl is a transmission gate of standard-threshold devices at L=0.5, as small as 3 um of pfet and 1 um of nfet in the first cut. Hand decks outside the sign-off (a 24 uA source through the gate into a held vctrl) showed that at ss_cold the gate barely conducts in the middle of the control window, where the lock points sit. With vctrl at 1.62 V supply and -40 C both devices are near threshold, the pfet because its source is only about 1 V above its gate, the nfet because of body effect.

| vctrl | drop at 24 uA, 3/1 um | 12/4 um | 24/8 um |
|---|---|---|---|
| 0.9 V, OTA sourcing | 545 mV | 423 mV | 383 mV |
| 1.1 V, OTA sinking | 573 mV | 424 mV | 376 mV |
| 1.3 V, OTA sinking | 736 mV | 559 mV | 80 mV |

A drop of 0.57 V puts the OTA's output node at 0.53 V while it sinks from 1.1 V, which is where its input device leaves saturation. Width helps only slowly, because the devices are in weak inversion. The gate is 16 um of pfet and 6 um of nfet, which keeps the OTA in saturation while it slews (ota_range at tt reaches 0.20 to 1.77 V and slews at 1.21 and 1.23 V/us, both as before). At zero current the gate is some 0.2 to 1.7 Mohm at ss_cold near 0.9 V, against the OTA's output resistance of tens of Mohm, so the loop still sees a current source. The loop's phase margin at tt reads 81.4 degrees, against 81.5 before.

Open, the gate leaks less than the simulator's gmin shows (about 2 pA at 1 V) at every locked corner and at ff, 1.98 V, 85 C, where an lvt pfet of the same size would leak microamps. The hold_leak and powerdown benches hold this as rows.
