* daufsk chain with hold: 1010 preamble, then PRBS7, 1000 ones and PRBS7 with hold at 1
.param lerr=0
.param amp=60m

.include ../spice/daufsk.spice
.include ../tests/cases/hold_packet.inc
.include fsk_tones.inc
.include tank.inc

* supply and bias, as in the chain
.param ramp=200n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias_src 50u
rbias ibias_src ibias 50

* hold rises as the 2 us preamble ends, where the MAC would set it; en stays high
vfreeze freeze 0 pwl(0 0 2u 0 2.0001u {vdd})
xhold freeze 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd en tie_low sky130_fd_sc_hd__conb_1

xdut vdd 0 inp inn lp ln ibias en hold vctrl dout daufsk
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* vctrl starts from 0 V with no start switch, as the chain's rows from 0 V do.
* The packet ends at 8.27 us and its errors are read up to 10 ns past it.
.include integration.inc
.tran 20p 8.3u
.save v(xdut.detp) v(xdut.detn) v(vctrl) v(dout) v(vdd)

.control
run
linearize
let det = v(xdut.detp) - v(xdut.detn)
let slicer = v(xdut.detn) - v(xdut.detp)
let control = v(vctrl)
let data = v(dout)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata hold_chain.dat det slicer control data supply
.endc
