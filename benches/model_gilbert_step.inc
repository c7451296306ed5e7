* Gilbert cell: output pole from a step of phase, 60 to 120 degrees at 2.016 GHz
.param period={1/2.016e9}
.param tstep=60n
.param locm={vdd-0.25}
.param loamp=0.25
.param rsource=380
.param sharpness=6

* supplies, the Gilbert cell on its own rail
vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* limited drives as sharpened sines, rf lagging lo by v(lag) degrees
vlag lag 0 pwl(0 60 {tstep} 60 {tstep+10p} 120)
blops lops 0 v={locm}+{loamp}*tanh({sharpness}*sin(2*pi*time/{period}))
blons lons 0 v={locm}-{loamp}*tanh({sharpness}*sin(2*pi*time/{period}))
brfps rfps 0 v={locm}+{loamp}*tanh({sharpness}*sin(2*pi*time/{period}-pi*v(lag)/180))
brfns rfns 0 v={locm}-{loamp}*tanh({sharpness}*sin(2*pi*time/{period}-pi*v(lag)/180))
rlop lops lop {rsource}
rlon lons lon {rsource}
rrfp rfps rfp {rsource}
rrfn rfns rfn {rsource}

xg vddg 0 lop lon rfp rfn outp outn nbias vbl gilbert

* loads of the gilbert bench: RF-CF stand-ins, the slicer and its load cell
rfp outp fp 12.5k
rdp fp 0 37.5k
cfp fp 0 0.3p
rfn outn fn 12.5k
rdn fn 0 37.5k
cfn fn 0 0.3p
xs vdd 0 outp outn dout nbias en slicer
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

.save outp outn

.control
* Averages over whole periods remove the carrier residue and keep the pole: for
* windows that start after the step, the distance to the final value decays with it.
let period = 1/2.016e9
tran 2p 90n 50n 2p
let vd = v(outp) - v(outn)
let early_from = 60n + period / 4
let early_to = early_from + period
let late_from = 60n + period
let late_to = late_from + period
meas tran before avg vd from=50n to=60n
meas tran after avg vd from=80n to=90n
meas tran early avg vd from=$&early_from to=$&early_to
meas tran late avg vd from=$&late_from to=$&late_to
echo "step_start = $&before"
echo "step_final = $&after"
echo "step_early = $&early"
echo "step_late = $&late"
echo "step_early_s = $&early_from"
echo "step_late_s = $&late_from"
.endc
