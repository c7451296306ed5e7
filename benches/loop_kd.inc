* front end open loop: detector average with vctrl held at vhold
.param amp=60m
vdd vdd 0 {vdd}
ibias vdd ibias_src 50u
rbias ibias_src ibias 50
xbias vdd 0 ibias en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1
.include fsk_source.inc
.include tank.inc
xdisc inp inn lp ln vctrl vcm1 0 discriminator
xlima vdd 0 inp inn lop lon nbias vcmi vcas limiter
xlimb vdd 0 lp ln rfp rfn nbias vcmi vcas limiter
xgilbert vdd 0 lop lon rfp rfn detn detp nbias vbl gilbert
xota vdd 0 detp detn vctrl nbias en hold ota
xslicer vdd 0 detn detp dout nbias en slicer
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1
vcontrol vctrl 0 {vhold}
.save v(detp) v(detn)
* 40 ns covers the couplings' settling from the operating point; the average spans eight 1010 periods
.tran 20p 120n
.include integration.inc
.measure tran detector avg par('v(detp)-v(detn)') from=40n to=120n
