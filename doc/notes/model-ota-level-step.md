# Model's OTA table too coarse at the bottom of the window

The model looks the OTA's current up in tables against the held output level, which the OTA sub-deck (`benches/model_ota.inc`) took every 100 mV. With the pair at W=80 L=4 the sinking current at the bottom of the window turns over within that step: at tt it is +0.94 of the tail at 0.2 V (the output device out of saturation, the OTA sourcing whatever its input) and -0.64 at 0.3 V. The model interpolated its zero at 0.260 V, while `ota_range` measures the OTA's floor at 0.246 V, and the model's self-check of a centre far below the varactor's range (`make model-test`, case rail with L at +100 %), which allows 10 mV, failed by 4 mV. The old pair's table crossed zero within a few mV of 0.2 V, so the step had never shown.

The sub-deck now takes the tables every 50 mV, 35 levels from 0 to 1.7 V, so the model follows the bend. The finer step doubles the sub-deck's DC sweep points and its 100 kHz capacitance points.
