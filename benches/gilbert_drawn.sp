* Drawn Gilbert cell: averaged output at 90 degrees, 2.016 GHz limited drive
.include ../spice/bias.spice
.include ../spice/gilbert.spice
.include ../spice/ota.spice
.include ../spice/slicer.spice

.param phase=90
.param period={1/2.016e9}
.param edge=30p
.param locm={vdd-0.25}
.param loamp=0.25
.param rsource=380

* supplies, the Gilbert cell on its own rail
vdd vdd 0 {vdd}
vss vss 0 0
vddg vddg 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd vss ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes vss vss vdd vdd en hold sky130_fd_sc_hd__conb_1

* limiter outputs, rf lagging lo by phase, through the last stage's load resistance
vlop lops 0 pulse({locm-loamp} {locm+loamp} 0 {edge} {edge} {period/2-edge} {period})
vlon lons 0 pulse({locm+loamp} {locm-loamp} 0 {edge} {edge} {period/2-edge} {period})
vrfp rfps 0 pulse({locm-loamp} {locm+loamp} {phase/360*period} {edge} {edge} {period/2-edge} {period})
vrfn rfns 0 pulse({locm+loamp} {locm-loamp} {phase/360*period} {edge} {edge} {period/2-edge} {period})
rlop lops lop {rsource}
rlon lons lon {rsource}
rrfp rfps rfp {rsource}
rrfn rfns rfn {rsource}

xg vddg vss lop lon rfp rfn outp outn nbias vbl gilbert

* the chain's loads: the OTA's RF-CF inputs and the slicer with its load cell
xo vdd vss outp outn vctrl nbias en hold ota
xs vdd vss outp outn dout nbias en slicer
xload dout vss vss vdd vdd dout_load sky130_fd_sc_hd__inv_1

.save outp outn

.control
let period = 1/2.016e9
let tstop = 100n
let tfrom = tstop - 40*period

* average over whole periods once the coupling and RF-CF have settled
tran 10p $&tstop $&tfrom
linearize outp outn
let det = 1e3*mean(v(outp) - v(outn))
echo "det_90_mv = $&det"
.endc
.end
