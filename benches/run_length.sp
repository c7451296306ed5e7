* run_length: runs of each tone after a settled PRBS7, after a 1010 preamble
.param lerr=0
.param amp=60m

.include ../spice/daufsk.spice
.include tank.inc

* phase-continuous FSK as in the chain, with the ladder of runs
.include ../tests/cases/run_ladder.inc
.param f1=1.75g
.param f2=2.25g
bsourcep sourcep 0 v={amp/2}*sin(2*3.14159265*({f1}*time+({f2}-{f1})*1e-9*v(ones)))
bsourcen sourcen 0 v={-amp/2}*sin(2*3.14159265*({f1}*time+({f2}-{f1})*1e-9*v(ones)))
rsourcep sourcep feedp 50
rsourcen sourcen feedn 50
ccouplep feedp inp 20p
ccouplen feedn inn 20p

* supply from 0 V in 200 ns and bias
.param ramp=200n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias_src 50u
rbias ibias_src ibias 50

xdut vdd 0 inp inn lp ln ibias en hold vctrl dout daufsk
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

.include integration.inc
.tran 20p 8.625u
.save v(xdut.detp) v(xdut.detn) v(vctrl) v(dout) v(vdd)

.control
run
linearize
let det = v(xdut.detp) - v(xdut.detn)
let control = v(vctrl)
let data = v(dout)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata run_length.dat det control data supply
.endc
