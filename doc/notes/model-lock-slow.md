# The model locked half a microsecond late

With one acquisition current (24.8 uA, measured with the OTA's output held at 1.15 V) into one capacitance (20.1 pF, that current over ota_range's slew with its 1 pF stand-in for the varactor), the model locked in 1.51 us at tt against the transistors' 1.035 us. The eye and the ripple agreed.

Held at fixed output levels, the OTA's current depends strongly on vctrl. Below about 0.4 V the output device leaves saturation and then conducts from the tail into vctrl, so the OTA sources 163 uA at 0 V and 40 uA at 0.2 V with its input driven one way, and still sources current with it reversed. From 0.4 to 1.3 V it gives 24 to 25 uA, and 12 uA at 1.7 V. The capacitance on vctrl, with the varactor and the OTA and no RF, is 18.1 pF at 0 V, 21.4 pF at the lock point and 22.7 pF at 1.7 V.

The OTA sub-deck now holds the output at 0 to 1.7 V in 0.1 V steps, measures the current at a detector level of +0.5 and -0.5 V in each tail step and the capacitance at 100 kHz, and the model interpolates both tables at the present vctrl. The lock at tt moved to 1.325 us. The rest of the gap is in the first microsecond after the supply ramp. There the chain's OTA delivers about 20 % more current than on its own bench (28.9 against 23.6 uA at 0.45 V), and the detector swings about twice the model's far from lock. The detector's common mode shows the bias still settling there. The model leaves that out, so its lock is late, by 24 to 34 % at tt and ff_cold and by 1 to 21 % at ss_cold and ss_hot (`model/README.md`). No row is held to the model's lock.
