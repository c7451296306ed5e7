* daufsk chain: 1010 preamble, PRBS7, then 24 ones, at 200 Mb/s
.param lerr=0
.param start_high=0
.param amp=60m
.param vstart={start_high > 0.5 ? vdd : 0}

.include ../spice/daufsk.spice
.include fsk_source.inc
.include tank.inc

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias_src 50u
rbias ibias_src ibias 50

xdut vdd 0 inp inn lp ln ibias vctrl dout daufsk
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* Filter capacitor discharged and the coarse detector acquiring, as at
* power-up, where its far comparators hold the timer at vdd while the supply
* rises. A DC operating point with no RF would settle in tracking instead.
.ic v(vctrl)={vstart} v(xdut.xota.timer)={vdd}
.tran 10p 2.785u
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
