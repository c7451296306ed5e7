* daufsk warm start, written into a deck by benches/wake.tcl after lerr, vstart and wake
.param amp=60m

.include ../tests/cases/wake_packet.inc
.include fsk_tones.inc
.include tank.inc

* supply and bias, as in the chain
.param ramp=200n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias_src 50u
rbias ibias_src ibias 50

* The FSK source runs throughout and sends the tone of a zero until the packet
* starts at wake. Nothing keeps the input quiet while a receiver sleeps, and a
* tone through the open front end is the more general case.
ven enable 0 pwl(0 0 {wake} 0 {wake+100p} {vdd})
xen enable 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd tie_high hold sky130_fd_sc_hd__conb_1

xdut vdd 0 inp inn lp ln ibias en hold vctrl dout daufsk
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* vctrl held at vstart through the start switch while en is low, as the chain
* holds it at VDD. The source follows the supply ramp, so that vctrl never sits
* above vdd and forward-biases the junctions on it, and lets go as en rises.
vstart start 0 pwl(0 0 {ramp} {vstart})
vgrip grip 0 pwl(0 1 {wake} 1 {wake+1n} 0)
sstart start vctrl grip 0 startswitch
.model startswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* The PRBS7 ends at 1.935 us and its errors are read up to 10 ns past it.
.include integration.inc
.tran 20p 2.0u
.save v(xdut.detp) v(xdut.detn) v(vctrl) v(dout) v(vdd) v(en)

.control
run
linearize
let det = v(xdut.detp) - v(xdut.detn)
let slicer = v(xdut.detn) - v(xdut.detp)
let control = v(vctrl)
let data = v(dout)
let supply = v(vdd)
let enable = v(en)
set wr_singlescale
set wr_vecnames
wrdata wake.dat det slicer control data supply enable
.endc
