* discriminator and its loads for the varactor and lock-point sweeps
vdd vdd 0 {vdd}
ibias vdd ibias_src 50u
rbias ibias_src ibias 50
xbias vdd 0 ibias en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* small-signal source as in the chain bench
vsourcep sourcep 0 dc 0 ac 0.5
vsourcen sourcen 0 dc 0 ac 0.5 180
rsourcep sourcep feedp 50
rsourcen sourcen feedn 50
ccouplep feedp inp 20p
ccouplen feedn inn 20p
.include tank.inc

xdisc inp inn lp ln vctrl vcm1 0 discriminator
vcontrol vctrl 0 dc 0

* both limiters load the network
xlima vdd 0 inp inn lop lon nbias vcmi vcas limiter
xlimb vdd 0 lp ln rfp rfn nbias vcmi vcas limiter
