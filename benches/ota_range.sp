* ota_range: control range, slew, transconductance and coarse detector of the OTA
.include ../spice/bias.spice
.include ../spice/ota.spice

.param vcm={vdd-0.35}
.param vhold=1.1

* supplies and bias
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddg vddg 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib nbias vcm1 vcmi vbl bias

* detector source, 700 ohm a side at the Gilbert common mode
vcm cm 0 {vcm}
* quiet, 24 ones, 24 zeros, quiet, then full-scale steps each way
vh hdiff 0 pwl(0 0 600n 0 601n 0.39 720n 0.39 721n -0.39 840n -0.39 841n 0
+ 1500n 0 1501n 0.5 2300n 0.5 2301n -0.5 3800n -0.5 3801n 0.5) ac 1
ep sp cm hdiff 0 0.5
en cm sn hdiff 0 0.5
rp sp detp 700
rn sn detn 700

* OTA under test, 1 pF of varactor and well on vctrl
xota vdda 0 detp detn vctrl nbias ota
cvaractor vctrl 0 1p

* second OTA with its output held, for the transconductance
vg gdiff 0 pwl(0 -4m 100n -4m 101n 4m 500n 4m 501n -4m 600n -4m 601n 4m) ac 1
egp gsp cm gdiff 0 0.5
egn cm gsn gdiff 0 0.5
rgp gsp gdetp 700
rgn gsn gdetn 700
xgm vddg 0 gdetp gdetn gout nbias ota
vout gout 0 {vhold}

* both start in acquisition, as after power-up
.ic v(vctrl)=1.1 v(xota.timer)={vdd} v(xgm.timer)={vdd}

.save v(vdd) v(vctrl) i(vdda) i(vout) v(hdiff)
.save v(xota.acquire) v(xota.filterp) v(xota.filtern) v(xota.averagep) v(xota.averagen)
.save v(xota.nearp) v(xota.nearn) v(xota.farp) v(xota.farn)
.save v(xgm.acquire) v(xgm.filterp) v(xgm.filtern)

.control
tran 1n 5.4u 0 1n
let half = v(vdd)[0]/2
set halfv = $&half
meas tran t_track when v(xota.acquire)=$halfv fall=1
meas tran v600 find v(vctrl) at=600n
meas tran v620 find v(vctrl) at=620n
meas tran v720 find v(vctrl) at=720n
meas tran v740 find v(vctrl) at=740n
meas tran v840 find v(vctrl) at=840n
meas tran acq_run max v(xota.acquire) from=600n to=1500n
meas tran t_acq when v(xota.acquire)=$halfv rise=1 td=1500n
meas tran v_high find v(vctrl) at=2300n
meas tran t_fall trig v(vctrl) val=1.3 fall=1 td=2300n targ v(vctrl) val=1.0 fall=1 td=2300n
meas tran v_low find v(vctrl) at=3800n
meas tran t_rise trig v(vctrl) val=1.0 rise=1 td=3800n targ v(vctrl) val=1.3 rise=1 td=3800n
meas tran i_track avg i(vdda) from=400n to=600n
meas tran i_acq avg i(vdda) from=2200n to=2300n
meas tran ga1 find i(vout) at=90n
meas tran ga2 find i(vout) at=190n
meas tran gt1 find i(vout) at=590n
meas tran gt2 find i(vout) at=690n
let gin = v(xgm.filterp)-v(xgm.filtern)
meas tran da1 find gin at=90n
meas tran da2 find gin at=190n
meas tran dt1 find gin at=590n
meas tran dt2 find gin at=690n
let average = v(xota.averagep)-v(xota.averagen)
let filtered = v(xota.filterp)-v(xota.filtern)
meas tran run_filtered find filtered at=715n
meas tran run_average max average from=600n to=840n
let fall_half = -0.15/t_fall
let rise_half = 0.15/t_rise
set fall_halfv = "$&fall_half"
set rise_halfv = "$&rise_half"
let slope = deriv(v(vctrl))
meas tran v_low_half find v(vctrl) when slope=$fall_halfv rise=1 td=2400n
meas tran v_high_half find v(vctrl) when slope=$rise_halfv fall=1 td=1500n
meas tran gacq max v(xgm.acquire) from=80n to=200n
meas tran gtrk max v(xgm.acquire) from=580n to=700n

let track_ns = t_track*1e9
let acquire_ns = (t_acq-1500n)*1e9
let run24_mv = (v720-v600)*1e3
let slew_track_rise = (v720-v620)/100n/1e6
let slew_track_fall = (v840-v740)/100n/1e6
let slew_acq_fall = 0.3/t_fall/1e6
let slew_acq_rise = 0.3/t_rise/1e6
let gm_track_us = (gt2-gt1)/(dt2-dt1)*1e6
let gm_acq_us = (ga2-ga1)/(da2-da1)*1e6
let run24_average_mv = run_average/(run_filtered/0.39)*1e3
let idd_track_ua = -i_track*1e6
let idd_acq_ua = -i_acq*1e6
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
echo "track_ns = $&track_ns"
echo "acquire_ns = $&acquire_ns"
echo "run24_mv = $&run24_mv"
echo "run24_acquire_v = $&acq_run"
echo "run24_average_mv = $&run24_average_mv"
echo "idd_track_ua = $&idd_track_ua"
echo "idd_acq_ua = $&idd_acq_ua"
echo "gm_acquire_check_v = $&gacq"
echo "gm_track_check_v = $&gtrk"

dc vh -0.3 0.3 0.5m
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
