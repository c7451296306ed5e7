* hold_leak: leakage into vctrl with hold at 1 and the detector at a full tone, the step when hold rises, and the current through the closed switch
.include ../spice/bias.spice
.include ../spice/ota.spice

.param ramp=200n
.param vlevel=1.0
.param tone=0.4

* supply from 0 V, no initial condition anywhere
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
xties 0 0 vdd vdd en low sky130_fd_sc_hd__conb_1

* detector outputs at the Gilbert common mode behind its 700 ohm loads
bcm cm 0 v=max(v(vdd)-0.35, 0)

* A full tone either way drives the OTA's side of the open switch to a rail, the
* largest voltage across it. vctrl is held at a lock level by a source, whose
* current is the leakage.
ehighp highp cm vdd 0 {tone/2/vdd}
ehighn cm highn vdd 0 {tone/2/vdd}
rhighp highp high_detp 700
rhighn highn high_detn 700
xhigh vdd 0 high_detp high_detn high_vctrl nbias en en ota
vhigh high_vctrl 0 {vlevel}

elowp lowp cm vdd 0 {-tone/2/vdd}
elown cm lown vdd 0 {-tone/2/vdd}
rlowp lowp low_detp 700
rlown lown low_detn 700
xlow vdd 0 low_detp low_detn low_vctrl nbias en en ota
vlow low_vctrl 0 {vlevel}

* the same two tones with hold at 0, so the source takes the OTA's full
* acquisition current through the closed switch
xsource vdd 0 high_detp high_detn source_vctrl nbias en low ota
vsource source_vctrl 0 {vlevel}
xsink vdd 0 low_detp low_detn sink_vctrl nbias en low ota
vsink sink_vctrl 0 {vlevel}

* quiet detector for the step: vctrl held at the lock level until 1.2 us, then
* free on its filter capacitor, and hold rising at 1.5 us
rquietp cm quiet_detp 700
rquietn cm quiet_detn 700
vholding holding 0 pwl(0 0 1.5u 0 1.5001u {vdd})
xhold holding 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xquiet vdd 0 quiet_detp quiet_detn quiet_vctrl nbias en hold ota
vlevel level 0 {vlevel}
vgrip grip 0 pwl(0 1 1.2u 1 1.2001u 0)
sgrip level quiet_vctrl grip 0 gripswitch
.model gripswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.tran 1n 2u
.save v(quiet_vctrl) i(vhigh) i(vlow) i(vsource) i(vsink) v(hold) v(xhigh.drive) v(xlow.drive)

.control
run
meas tran leak_high avg i(vhigh) from=1.8u to=2u
meas tran leak_low avg i(vlow) from=1.8u to=2u
meas tran current_source avg i(vsource) from=1.8u to=2u
meas tran current_sink avg i(vsink) from=1.8u to=2u
meas tran drive_high find v(xhigh.drive) at=2u
meas tran drive_low find v(xlow.drive) at=2u

* step against the slope before the edge
meas tran v_before find v(quiet_vctrl) at=1.5u
meas tran v_earlier find v(quiet_vctrl) at=1.4u
meas tran v_after find v(quiet_vctrl) at=1.9u
let slope = (v_before - v_earlier) / 0.1u
let step = v_after - (v_before + slope * 1n)

let leak_hold_na = max(abs(leak_high), abs(leak_low)) * 1e9
let step_hold_mv = abs(step) * 1e3
let drift_mv_per_us = slope * 1e-3
* the held source takes what the OTA sources into vctrl as a positive current
let source_ua = current_source * 1e6
let sink_ua = -current_sink * 1e6
let acq_current_ua = min(source_ua, sink_ua)
echo "leak_hold_na = $&leak_hold_na"
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
echo "acq_current_ua = $&acq_current_ua"
echo "step_hold_mv = $&step_hold_mv"
echo "drift_mv_per_us = $&drift_mv_per_us"
echo "drive_high_v = $&drive_high"
echo "drive_low_v = $&drive_low"
.endc
.end
