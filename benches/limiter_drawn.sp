* limiter as drawn: output at 34 mV against 62 mV, upper tone
.include ../spice/bias.spice
.include ../spice/limiter.spice

* tone levels, source impedance, and the Gilbert upper quad (35 fF) plus wire
.param small=0.034 large=0.062 fhigh=2.25g rsource=50 cload=40f

* supplies and bias
vdd vdd 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* one limiter a level, each on its own supply with its cascode gates (vcas) on it
vdds vdds 0 {vdd}
vddl vddl 0 {vdd}

* 34 mV
vsp ssp 0 dc 0 sin(0 {small/2} {fhigh} 0 0 0)
vsn ssn 0 dc 0 sin(0 {small/2} {fhigh} 0 0 180)
rsp ssp insp {rsource}
rsn ssn insn {rsource}
xsmall vdds 0 insp insn outsp outsn nbias vcmi vdds limiter
csp outsp 0 {cload}
csn outsn 0 {cload}

* 62 mV
vlp slp 0 dc 0 sin(0 {large/2} {fhigh} 0 0 0)
vln sln 0 dc 0 sin(0 {large/2} {fhigh} 0 0 180)
rlp slp inlp {rsource}
rln sln inln {rsource}
xlarge vddl 0 inlp inln outlp outln nbias vcmi vddl limiter
clp outlp 0 {cload}
cln outln 0 {cload}

.save v(outsp) v(outsn) v(outlp) v(outln) i(vdds)

.control
* 20 ns window, 45 whole periods, after 10 ns of settling
tran 5p 30n 0 5p
linearize
let first = 2000
let last = 5999
let t = time[first,last]
let small_out = v(outsp)[first,last] - v(outsn)[first,last]
let large_out = v(outlp)[first,last] - v(outln)[first,last]

* peak differential output of each level
let out_small_mv = 500 * (vecmax(small_out) - vecmin(small_out))
let out_large_mv = 500 * (vecmax(large_out) - vecmin(large_out))
let limiting_ratio = out_small_mv / out_large_mv
echo "out_small_mv = $&out_small_mv"
echo "out_large_mv = $&out_large_mv"
echo "limiting_ratio = $&limiting_ratio"

* fundamentals; a positive lag means the small level arrives late
let w = 2 * pi * 2.25e9 * t
let z_small = mean(small_out * cos(w)) - j(mean(small_out * sin(w)))
let z_large = mean(large_out * cos(w)) - j(mean(large_out * sin(w)))
let limiting_lag_deg = 180 / pi * cph(z_large / z_small)
echo "limiting_lag_deg = $&limiting_lag_deg"

let idd_ma = -1000 * mean(i(vdds)[first,last])
echo "idd_ma = $&idd_ma"
.endc
.end
