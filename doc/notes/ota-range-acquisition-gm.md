# ota_range read the tracking gm as the acquisition gm

The model needs the OTA's transconductance in each tail step. ota_range measures it on a second OTA with its output held, whose input toggles by 8 mV every 80 ns so that two settled levels fall between the start-up release and tracking. Its own check, `gm_acquire_check`, is the least share of vdd on that OTA's acquire output over the two samples. It read 0.114 at tt and 0.605 at ff_cold, so the OTA had already handed over to tracking there. The toggle stays inside the near window, and since the timer went from 300 to 200 ns (the note on the late handover) the handover comes before the samples at the faster corners. ota_range's `gm_acq_us` then reads the tracking step's slope through the switching, 260 uS at tt against 119 uS with the step held.

No row uses `gm_acq_us`, and ota_range is left as it is, since its other figures (the time to tracking at ff and 85 C among them) come from the first OTA. The model takes both transconductances from its own OTA sub-deck (`benches/model_ota.inc`) instead, which forces each tail step, holds the output at the lock point and takes the slope of the output current against the detector level at zero current. At ss_cold, where ota_range's acquisition sample is valid, the two agree (129.7 against 127.7 uS).
