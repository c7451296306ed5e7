* Gilbert cell: averaged output against phase, 2.016 GHz limited drive
.include ../spice/bias.spice
.include ../spice/gilbert.spice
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

* limiter A and B outputs, rf lagging lo by phase
* Levels swing from VDD down 0.5 V and rsource is the limiter's load resistor.
vlop lops 0 pulse({locm-loamp} {locm+loamp} 0 {edge} {edge} {period/2-edge} {period})
vlon lons 0 pulse({locm+loamp} {locm-loamp} 0 {edge} {edge} {period/2-edge} {period})
vrfp rfps 0 pulse({locm-loamp} {locm+loamp} {phase/360*period} {edge} {edge} {period/2-edge} {period})
vrfn rfns 0 pulse({locm+loamp} {locm-loamp} {phase/360*period} {edge} {edge} {period/2-edge} {period})
rlop lops lop {rsource}
rlon lons lon {rsource}
rrfp rfps rfp {rsource}
rrfn rfns rfn {rsource}

xg vddg vss lop lon rfp rfn outp outn nbias vbl gilbert

* RF-CF input of the OTA on each side, 50 kohm to vss in all, tap at 0.75
rfp outp fp 12.5k
rdp fp 0 37.5k
cfp fp 0 0.3p
rfn outn fn 12.5k
rdn fn 0 37.5k
cfn fn 0 0.3p

* slicer and its load cell
xs vdd vss outp outn dout nbias en slicer
xload dout vss vss vdd vdd dout_load sky130_fd_sc_hd__inv_1

.save outp outn vddg#branch

.control
let period = 1/2.016e9
let tstop = 100n
let tfrom = tstop - 40*period

* sweep the phase, average over whole periods
foreach ph 40 85 90 95 140
  destroy all
  alterparam phase = $ph
  reset
  tran 5p $&tstop $&tfrom
  linearize outp outn vddg#branch
  let vd = v(outp) - v(outn)
  let det = mean(vd)
  let cm = mean(v(outp) + v(outn))/2
  let ripple = vecmax(vd) - vecmin(vd)
  let idd = -mean(vddg#branch)
  set det$ph = $&det
  set cm$ph = $&cm
  set ripple$ph = $&ripple
  set idd$ph = $&idd
end

let det40 = 1e3*$det40
let det90 = 1e3*$det90
let det140 = 1e3*$det140
let slope = 1e3*($det95 - $det85)/10
let vcm = $cm90
let idd = 1e3*$idd90
let ripple = 1e3*$ripple90
echo "det_40_mv = $&det40"
echo "det_90_mv = $&det90"
echo "det_140_mv = $&det140"
echo "slope_mv_deg = $&slope"
echo "vcm_v = $&vcm"
echo "idd_ma = $&idd"
echo "ripple_mv = $&ripple"
.endc
.end
