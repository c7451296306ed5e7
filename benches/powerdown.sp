* powerdown: supply current, dout and vctrl leakage with en low, recovery, and the step when en falls
.param lerr=0
.param ramp=200n
.param vlevel=1.0

.include ../spice/daufsk.spice
.include tank.inc

* The bias current has its own supply, since the power-down current leaves it out.
* The IF input stays open. Through the bench's 20 pF couplings it would follow vcm1
* to vdd for some 6 us, a recharge and not a standing current.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbias vbias 0 pwl(0 0 {ramp} {vdd})
ibias vbias ibias_src 50u
rbias ibias_src ibias 50

* en low through the ramp, high at 1.2 us, low again at 2.2 us
ven enable 0 pwl(0 0 1.2u 0 1.2001u {vdd} 2.2u {vdd} 2.2001u 0)
xen enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xhold 0 0 vdd vdd high hold sky130_fd_sc_hd__conb_1

xdut vdd 0 inp inn lp ln ibias en hold vctrl dout daufsk
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* vctrl held at a lock level while en is low, so the source's current is the
* leakage into the node; it lets go when en rises
vlevel level 0 {vlevel}
vgrip grip 0 pwl(0 1 1.2u 1 1.2001u 0)
sgrip level vctrl grip 0 gripswitch
.model gripswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.tran 1n 2.8u
.save v(vdd) i(vdd) i(vlevel) v(vctrl) v(dout) v(en) v(xdut.detp) v(xdut.detn)

.control
run
meas tran idd avg i(vdd) from=0.9u to=1.1u
meas tran idd_late avg i(vdd) from=1.0u to=1.1u
meas tran leak avg i(vlevel) from=0.9u to=1.1u
meas tran dout_sleep max v(dout) from=0.3u to=1.2u
meas tran dout_after max v(dout) from=2.3u to=2.8u

* tails back: the detector common mode within a tenth of its excursion from vdd
let common = (v(xdut.detp) + v(xdut.detn)) / 2
let final = v(vdd)[length(v(vdd)) - 1]
meas tran common_run avg common from=2.0u to=2.2u
let back = final - 0.9 * (final - common_run)
set backv = $&back
meas tran t_back when common=$backv fall=1 td=1.2u

* Step on vctrl when en falls, against the slope before the edge. The limiter B
* input's coupling drops V2 by some 0.2 V as vcmi falls, which the varactor
* carries into vctrl until V2 is back at 0 V, so the step is read 550 ns later.
meas tran v_before find v(vctrl) at=2.2u
meas tran v_earlier find v(vctrl) at=2.1u
meas tran v_after find v(vctrl) at=2.75u
let slope = (v_before - v_earlier) / 0.1u
let step = v_after - (v_before + slope * 1n)

let idd_pd_ua = -idd * 1e6
let idd_late_ua = -idd_late * 1e6
let leak_pd_na = abs(leak) * 1e9
let dout_pd_v = max(dout_sleep, dout_after)
let recover_ns = (t_back - 1.2u) * 1e9
let step_en_mv = abs(step) * 1e3
let drift_mv_per_us = slope * 1e-3
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_late_ua = $&idd_late_ua"
echo "leak_pd_na = $&leak_pd_na"
echo "dout_pd_v = $&dout_pd_v"
echo "recover_ns = $&recover_ns"
echo "step_en_mv = $&step_en_mv"
echo "drift_mv_per_us = $&drift_mv_per_us"
.endc
.end
