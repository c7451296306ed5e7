* startup: coarse detector state after a supply ramp from 0 V
.include ../spice/bias.spice
.include ../spice/ota.spice

.param ramp_ns=200
.param ramp={ramp_ns*1n}
.param offset=0.1
.param bias_ramp=0
.param tstop={ramp+1.5u}

* supply from 0 V, no initial condition anywhere, bias current steady or rising with it
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ib vdd ibr pwl(0 {50u*(1-bias_ramp)} {ramp} 50u)
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* detector outputs at the Gilbert common mode, which follows the supply
* 100 mV lies between the near and far thresholds, so a start in tracking would stay there.
bcm cm 0 v=max(v(vdd)-0.35, 0)
bdetunedp sp 0 v=v(cm)*(1+{offset}/2/({vdd}-0.35))
bdetunedn sn 0 v=v(cm)*(1-{offset}/2/({vdd}-0.35))
rp sp detp 700
rn sn detn 700
xdetuned vdd 0 detp detn vctrl nbias en hold ota
cvaractor vctrl 0 1p

* quiet detector, for the release of the hold and the time to tracking
rqp cm quietp 700
rqn cm quietn 700
xquiet vdd 0 quietp quietn quietctrl nbias en hold ota
cquietvaractor quietctrl 0 1p

.tran 1n {tstop}
.save v(vdd) v(xdetuned.acquire) v(xquiet.acquire) v(xquiet.ready)

.control
run
let final = v(vdd)[length(v(vdd)) - 1]
let top = 0.999 * final
let half = final / 2
set topv = $&top
set halfv = $&half
meas tran ramp_end when v(vdd)=$topv rise=1
meas tran release when v(xquiet.ready)=$halfv rise=LAST
meas tran tracking when v(xquiet.acquire)=$halfv fall=1
let settle = ramp_end + 1u
set ramp_endv = $&ramp_end
set settlev = $&settle
let state = v(xdetuned.acquire) / final
meas tran state_min min state from=$ramp_endv to=$settlev

meas tran release_vdd find v(vdd) at=release
let acquiring_end = state_min
let release_v = release_vdd
let quiet_track_ns = (tracking - release) * 1e9
let release_ns = (release - ramp_end) * 1e9
echo "acquiring_end = $&acquiring_end"
echo "release_v = $&release_v"
echo "release_ns = $&release_ns"
echo "quiet_track_ns = $&quiet_track_ns"
.endc
.end
