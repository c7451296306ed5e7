# The model's hold figure at every corner

With hold at 1 the filter capacitor's switch is open, so the centering stands still while the chain keeps reading data. The figure asks for zero bit errors over a PRBS7, 1000 ones and a PRBS7 with hold set at the end of the 2 us preamble. Without hold a run that long would walk vctrl until the loop centred on the one tone.

`make hold-run` runs the `model_run` bench at each locked corner with L at -10 % and +10 %, on the circuits of revision fc7338d with the model of the power-down and hold change. Each run takes the model's parameters from the block benches at its own corner, the leakage into vctrl and the recovery from the powerdown and hold_leak benches included, then runs the model on the chain's packet and once more on the hold packet. The drift is the change of vctrl over the 1000 ones, from the mean over the run's first bit to the mean over its last.

| Corner | L error | hold_errors | hold_drift_mv | Leakage out of vctrl | From |
|---|---|---|---|---|---|
| tt | -10 % | 0 | -0.000045 | 0.20 pA | model |
| tt | +10 % | 0 | -0.000046 | 0.20 pA | model |
| ss_cold | -10 % | 0 | -0.000080 | 0.38 pA | model |
| ss_cold | +10 % | 0 | -0.000082 | 0.38 pA | model |
| ss_hot | -10 % | 0 | -0.00046 | 2.19 pA | model |
| ss_hot | +10 % | 0 | -0.00047 | 2.19 pA | model |
| ff_cold | -10 % | 0 | -0.0000060 | 0.022 pA | model |
| ff_cold | +10 % | 0 | -0.0000056 | 0.022 pA | model |

Every run reads no bit errors, and vctrl moves by less than half a microvolt over the 5 us of ones. The leakage sits at or below what the simulator's gmin alone would give (about 2 pA at 1 V, see Filter capacitor switch: near threshold at ss_cold), so the drift is a bound, not a prediction. The benches give the leakage's size only, and the model takes it out of vctrl.

The same runs give the model's chain figures on these circuits.

| Corner | L error | Lock | Eye | Ripple | vctrl at lock |
|---|---|---|---|---|---|
| tt | -10 % | 1.536 us | 621.0 mV | 24.4 mV | 1.023 V |
| tt | +10 % | 1.333 us | 623.7 mV | 24.4 mV | 0.842 V |
| ss_cold | -10 % | 1.725 us | 760.0 mV | 20.6 mV | 1.077 V |
| ss_cold | +10 % | 1.824 us | 755.7 mV | 21.3 mV | 0.935 V |
| ss_hot | -10 % | 1.763 us | 731.8 mV | 22.1 mV | 0.906 V |
| ss_hot | +10 % | 1.589 us | 731.5 mV | 22.5 mV | 0.690 V |
| ff_cold | -10 % | 1.328 us | 410.4 mV | 24.5 mV | 1.112 V |
| ff_cold | +10 % | 1.164 us | 407.2 mV | 24.2 mV | 0.969 V |

The first pass of this run found the model stalled at ss_cold, which the OTA's slope as a secant fixed (see The model stalled at ss_cold behind the filter capacitor's switch). The recovery time that the model takes from the powerdown bench is 49 ns at tt, 79 ns at ss_cold, 70 ns at ss_hot and 33 ns at ff_cold.
