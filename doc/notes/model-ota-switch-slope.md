# The model stalled at ss_cold behind the filter capacitor's switch

Once the transmission gate sat between the OTA and vctrl, the model stopped locking at ss_cold. In `model_run` at ss_cold with its own block benches, the lock read the run's full 2.81 us at L -10 % and +10 %, the detector still averaged 141 and 224 mV at the end of the preamble, and the ripple over the PRBS7 and 31 ones was 70 and 161 mV. vctrl climbed at about 0.6 V/us where the acquisition current gives 1.1 V/us. The transistor chain on the same circuits locks there in 1.41 and 1.62 us. tt barely moved.

The OTA sub-deck took the model's gm as the tangent of the current at zero current. At ss_cold the gate is near threshold in the middle of the window and is 0.2 to 1.7 Mohm at zero drop (see Filter capacitor switch: near threshold at ss_cold), so in the few millivolts around zero the OTA's output node has to travel far to pass any current. The tangent there read 37.4 uS while acquiring and 24.0 uS while tracking, against 117.7 and 43.5 uS at tt. The model's tanh carries that slope all the way to full imbalance, so at the detector levels of acquisition it drove half of the acquisition current or less.

The sub-deck now takes gm as the secant of the current from -20 to +20 mV, a span that the data's residue on the OTA's input covers anyway. That gives 114.7 and 40.9 uS at ss_cold and 117.3 and 43.2 uS at tt. The model at ss_cold (`make hold-run`, the model on the circuits of fc7338d) now locks in 1.73 and 1.82 us, with eyes of 760 and 756 mV, ripple of 20.6 and 21.3 mV, and vctrl at 1.077 and 0.935 V at lock against 1.077 and 0.937 V on the transistors. At tt the model's figures moved by less than 0.2 %.
