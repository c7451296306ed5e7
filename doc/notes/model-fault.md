# The model's planted fault

The circuit fault that must move a figure of the model was first aimed at the model's eye at tt (625 mV) against the eye row's 80 mV. Every slip we tried that comes near that either leaves the eye far above 80 mV or breaks the block benches that the model takes its figures from, and signoff counts a bench that cannot measure as no catch. These were run on copies of the project with the block benches at tt:

| Slip in the bias block | What the bench showed |
|---|---|
| Master diode 100 um instead of 10 um | Gilbert cell at 0.5 mV for 40 degrees. The model's pole sub-deck refuses a 0.8 mV step, so the model bench stops |
| Master diode 40 um | Gilbert cell at +-54 mV, but the OTA slews so slowly that ota_range's slew measures fall outside their window, and the model bench stops |
| Master diode 60 um | Gilbert cell at +-22 mV, below the pole sub-deck's 50 mV step |
| Gilbert lower-pair diode 25 um or 250 um instead of 2.5 um | 313 and 192 mV at 40 degrees, against 359 mV |
| Gilbert reference pfet 2 um or 5 um instead of 20 um | 279 and 321 mV |
| Lower-pair source resistor 3.6 um or 12 um long instead of 1.2 um | no change |
| Limiter level diode 33 um instead of 3.3 um | limiter gain and swing within 1 % |

The eye carries eight times its limit, and the Gilbert cell and the limiters hold their swing well against their bias, so only a gross slip closes it. We kept the model's eye row (model_eye_typical) as a gate on the model and aimed the fault at a figure with less margin. The model's peak to peak of vctrl over the PRBS7 and 31 ones at tt is 58 mV against the long-run row's 100 mV. With the OTA's tracking tail drawn at the width of the boost device beside it (4.1 um for 1.5 um), the OTA sub-deck gives the model 19 uA instead of 6.1 uA while tracking, and the model reads 161.9 mV (`signoff sim signoff/daufsk.toml model_run --corner tt --at lerr=0 --at bit_ns=5` on a patched copy). Every block bench still measures. The patch is `tests/faults/ota_tracking_tail_wide.patch` and the row `model_ripple_long_run_typical`.
