* daufsk chain: 1010 preamble, PRBS7, then 31 ones, at 200 Mb/s
.param lerr=0
.param start_high=0
.param amp=60m

.include ../spice/daufsk.spice
.include fsk_source.inc
.include tank.inc

* supply and bias
* The supply ramps from 0 V in 200 ns, which the 2 us preamble has to absorb, so
* keep the ramp short here. benches/startup.sp covers slow ramps.
.param ramp=200n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias_src 50u
rbias ibias_src ibias 50

xdut vdd 0 inp inn lp ln ibias en hold vctrl dout daufsk
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* A start from VDD ties vctrl to the supply through the ramp and lets go at its
* end. A conditional .ic is not an option because .if breaks the kit's parameters
* in ngspice, so rows that start from 0 V keep this switch open throughout.
vstart start 0 pwl(0 {start_high > 0.5 ? 1 : 0} {ramp} {start_high > 0.5 ? 1 : 0} {ramp+1n} 0)
sstart vdd vctrl start 0 startswitch
.model startswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12
.include integration.inc
.tran 20p 2.82u
.save v(xdut.detp) v(xdut.detn) v(vctrl) v(dout) v(vdd) i(vdd)

.control
run
linearize
let det = v(xdut.detp) - v(xdut.detn)
let slicer = v(xdut.detn) - v(xdut.detp)
let control = v(vctrl)
let data = v(dout)
let supply = v(vdd)
let current = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata chain.dat det slicer control data supply current
.endc
