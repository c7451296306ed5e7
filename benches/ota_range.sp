* ota_range: control range, slew, transconductance and coarse detector of the OTA
.include ../spice/bias.spice
.include ../spice/ota.spice

.param vcm={vdd-0.35}
.param vhold=1.1
.param ramp=200n

* supply from 0 V, no initial condition anywhere
* The dc values serve the sweep and the ac analysis at the end.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vddg vddg 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* detector source, 700 ohm a side at the Gilbert common mode
bcm cm 0 v=max(v(vdd)-0.35, 0)
* quiet until tracking, up to the top, down to the bottom, up to mid-range and quiet,
* then 31 ones and 31 zeros
vh hdiff 0 pwl(0 0 1200n 0 1201n 0.5 2800n 0.5 2801n -0.5 4400n -0.5 4401n 0.5
+ 5000n 0.5 5001n 0 6400n 0 6401n 0.39 6555n 0.39 6556n -0.39 6710n -0.39 6711n 0) ac 1
ep sp cm hdiff 0 0.5
en cm sn hdiff 0 0.5
rp sp detp 700
rn sn detn 700

* OTA under test, 1 pF of varactor and well on vctrl
xota vdda 0 detp detn vctrl nbias en hold ota
cvaractor vctrl 0 1p

* second OTA with its output held, for the transconductance
* The input toggles every 80 ns through the first acquisition, so that two settled
* levels fall between the release of the start-up hold and tracking at every corner.
vg gdiff 0 pwl(0 -4m 80n -4m 81n 4m 160n 4m 161n -4m 240n -4m 241n 4m 320n 4m 321n -4m
+ 400n -4m 401n 4m 480n 4m 481n -4m 560n -4m 561n 4m 640n 4m 641n -4m 720n -4m 721n 4m
+ 800n 4m 801n -4m 880n -4m 881n 4m 960n 4m 961n -4m 1040n -4m 1041n 4m 1120n 4m
+ 1121n -4m 1200n -4m 1201n -4m 1500n -4m 1501n 4m 1600n 4m 1601n -4m) ac 1
egp gsp cm gdiff 0 0.5
egn cm gsn gdiff 0 0.5
rgp gsp gdetp 700
rgn gsn gdetn 700
xgm vddg 0 gdetp gdetn gout nbias en hold ota
vout gout 0 dc {vhold} pwl(0 0 {ramp} {vhold})

.save v(vdd) v(vctrl) i(vdda) i(vout) v(hdiff)
.save v(xota.acquire) v(xota.ready) v(xota.filterp) v(xota.filtern) v(xota.averagep) v(xota.averagen)
.save v(xota.nearp) v(xota.nearn) v(xota.farp) v(xota.farn)
.save v(xgm.acquire) v(xgm.ready) v(xgm.filterp) v(xgm.filtern)

.control
tran 1n 6.9u 0 1n
let final = v(vdd)[length(v(vdd)) - 1]
let half = final / 2
let top = 0.999 * final
set halfv = $&half
set topv = $&top

* start-up hold, then the timer with a quiet input
meas tran ramp_end when v(vdd)=$topv rise=1
meas tran release when v(xota.ready)=$halfv rise=LAST td=100n
set ramp_endv = $&ramp_end
set releasev = $&release
meas tran t_track when v(xota.acquire)=$halfv fall=1 td=$releasev
meas tran acquire_start min v(xota.acquire) from=$ramp_endv to=$releasev
let release_ns = (release - ramp_end) * 1e9
let track_ns = (t_track - release) * 1e9
let start_acquire_v = acquire_start / final

* vctrl range and slew while acquiring
meas tran t_acq when v(xota.acquire)=$halfv rise=1 td=1200n
meas tran t_rise trig v(vctrl) val=1.0 rise=1 td=1200n targ v(vctrl) val=1.3 rise=1 td=1200n
meas tran v_high find v(vctrl) at=2800n
meas tran t_fall trig v(vctrl) val=1.3 fall=1 td=2800n targ v(vctrl) val=1.0 fall=1 td=2800n
meas tran v_low find v(vctrl) at=4400n
let fall_half = -0.15/t_fall
let rise_half = 0.15/t_rise
set fall_halfv = "$&fall_half"
set rise_halfv = "$&rise_half"
let slope = deriv(v(vctrl))
meas tran v_high_half find v(vctrl) when slope=$rise_halfv fall=1 td=1500n
meas tran v_low_half find v(vctrl) when slope=$fall_halfv rise=1 td=2900n

* handover after the step back to a quiet input
meas tran t_back when v(xota.acquire)=$halfv fall=1 td=5000n

* 31 ones and 31 zeros while tracking
meas tran acq_before max v(xota.acquire) from=6300n to=6400n
meas tran acq_run max v(xota.acquire) from=6400n to=6900n
meas tran v6400 find v(vctrl) at=6400n
meas tran v6420 find v(vctrl) at=6420n
meas tran v6555 find v(vctrl) at=6555n
meas tran v6575 find v(vctrl) at=6575n
meas tran v6710 find v(vctrl) at=6710n
let average = v(xota.averagep)-v(xota.averagen)
let filtered = v(xota.filterp)-v(xota.filtern)
meas tran run_filtered find filtered at=6550n
meas tran run_average max average from=6400n to=6710n

* supply current in each step
meas tran i_acq avg i(vdda) from=2700n to=2800n
meas tran i_track avg i(vdda) from=6300n to=6400n

* transconductance with the output held
let gin = v(xgm.filterp)-v(xgm.filtern)
meas tran gm_release when v(xgm.ready)=$halfv rise=LAST td=100n
let slot = ceil(gm_release / 80n)
let ta1 = slot * 80n + 75n
let ta2 = ta1 + 80n
set ta1v = $&ta1
set ta2v = $&ta2
meas tran ga1 find i(vout) at=$ta1v
meas tran ga2 find i(vout) at=$ta2v
meas tran da1 find gin at=$ta1v
meas tran da2 find gin at=$ta2v
meas tran gacq min v(xgm.acquire) from=$ta1v to=$ta2v
meas tran gt1 find i(vout) at=1490n
meas tran gt2 find i(vout) at=1590n
meas tran dt1 find gin at=1490n
meas tran dt2 find gin at=1590n
meas tran gtrk max v(xgm.acquire) from=1400n to=1600n

let run31_mv = (v6555-v6400)*1e3
let slew_track_rise = (v6555-v6420)/135n/1e6
let slew_track_fall = (v6710-v6575)/135n/1e6
let slew_acq_fall = 0.3/t_fall/1e6
let slew_acq_rise = 0.3/t_rise/1e6
let gm_track_us = (gt2-gt1)/(dt2-dt1)*1e6
let gm_acq_us = (ga2-ga1)/(da2-da1)*1e6
let run31_average_mv = run_average/(run_filtered/0.39)*1e3
let acquire_ns = (t_acq-1200n)*1e9
let handover_ns = (t_back-5000n)*1e9
let idd_track_ua = -i_track*1e6
let idd_acq_ua = -i_acq*1e6
let gm_acquire_check = gacq / final
let gm_track_check = gtrk / final
let run31_acquire = acq_run / final
let before_run_acquire = acq_before / final
echo "vctrl_low = $&v_low"
echo "vctrl_high = $&v_high"
echo "vctrl_low_half_slew = $&v_low_half"
echo "vctrl_high_half_slew = $&v_high_half"
echo "slew_acq_rise = $&slew_acq_rise"
echo "slew_acq_fall = $&slew_acq_fall"
echo "slew_track_rise = $&slew_track_rise"
echo "slew_track_fall = $&slew_track_fall"
echo "gm_track_us = $&gm_track_us"
echo "gm_acq_us = $&gm_acq_us"
echo "start_acquire_v = $&start_acquire_v"
echo "release_ns = $&release_ns"
echo "track_ns = $&track_ns"
echo "acquire_ns = $&acquire_ns"
echo "handover_ns = $&handover_ns"
echo "run31_mv = $&run31_mv"
echo "run31_average_mv = $&run31_average_mv"
echo "run31_acquire = $&run31_acquire"
echo "before_run_acquire = $&before_run_acquire"
echo "idd_track_ua = $&idd_track_ua"
echo "idd_acq_ua = $&idd_acq_ua"
echo "gm_acquire_check = $&gm_acquire_check"
echo "gm_track_check = $&gm_track_check"

* Under the kit's HSPICE-compatible parsing every point of this sweep needs gmin
* stepping, some 0.6 s a point on the drawn OTA. The comparators' transfer curves
* are smooth enough that 5 mV steps read the thresholds within 0.05 mV of 0.5 mV
* steps, and KLU halves the time a point.
option klu
dc vh -0.3 0.3 5m
meas dc near_pos when v(xota.nearp)=$halfv fall=1
meas dc near_neg when v(xota.nearn)=$halfv rise=1
meas dc far_pos when v(xota.farp)=$halfv fall=1
meas dc far_neg when v(xota.farn)=$halfv rise=1
let window_pos_mv = near_pos*1e3
let window_neg_mv = near_neg*1e3
let leave_pos_mv = far_pos*1e3
let leave_neg_mv = far_neg*1e3
let hysteresis_mv = (far_pos-far_neg-near_pos+near_neg)/2*1e3
echo "window_pos_mv = $&window_pos_mv"
echo "window_neg_mv = $&window_neg_mv"
echo "leave_pos_mv = $&leave_pos_mv"
echo "leave_neg_mv = $&leave_neg_mv"
echo "hysteresis_mv = $&hysteresis_mv"

ac dec 20 100k 10g
let hf = (v(xota.filterp)-v(xota.filtern))
let mag = abs(hf)
meas ac ratio find mag at=100k
let third = ratio/sqrt(2)
meas ac pole when mag=third fall=1
meas ac at4g find mag at=4g
let rfcf_mhz = pole/1e6
let rfcf_4g_db = 20*log10(at4g/ratio)
echo "divider_ratio = $&ratio"
echo "rfcf_pole_mhz = $&rfcf_mhz"
echo "rfcf_4g_db = $&rfcf_4g_db"
let gphase = 180/pi*cph(i(vout))
meas ac gm_phase find gphase at=1meg
echo "gm_phase_1mhz_deg = $&gm_phase"
.endc
.end
