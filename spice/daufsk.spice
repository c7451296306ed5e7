* daufsk top level
.include bias.spice
.include discriminator.spice
.include limiter.spice
.include gilbert.spice
.include ota.spice
.include slicer.spice

.subckt daufsk vdd vss inp inn lp ln ibias vctrl dout
xbias vdd vss ibias nbias vcm1 vcmi vbl bias
xdisc inp inn lp ln vctrl vcm1 vss discriminator
xlima vdd vss inp inn lop lon nbias vcmi limiter
xlimb vdd vss lp ln rfp rfn nbias vcmi limiter
* Gilbert output inverted so that a high centre raises vctrl
xgilbert vdd vss lop lon rfp rfn detn detp nbias vbl gilbert
xota vdd vss detp detn vctrl nbias ota
xslicer vdd vss detn detp dout nbias slicer
.ends daufsk
