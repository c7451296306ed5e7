* daufsk top level
.include bias.spice
.include discriminator.spice
.include limiter.spice
.include gilbert.spice
.include ota.spice
.include slicer.spice

.subckt daufsk vdd vss inp inn lp ln ibias en hold vctrl dout
xbias vdd vss ibias en nbias vcm1 vcmi vbl vcas bias
xdisc inp inn lp ln vctrl vcm1 vss discriminator
xlima vdd vss inp inn lop lon nbias vcmi vcas limiter
xlimb vdd vss lp ln rfp rfn nbias vcmi vcas limiter
* Gilbert output inverted so that a high centre raises vctrl
xgilbert vdd vss lop lon rfp rfn detn detp nbias vbl gilbert
xota vdd vss detp detn vctrl nbias en hold ota
xslicer vdd vss detn detp dout nbias en slicer
.ends daufsk
