* limiter: stage gain, limiting and amplitude to phase conversion
.include ../spice/bias.spice
.include ../spice/limiter.spice

* tone levels, source impedance and Gilbert gate load
.param small=0.034 large=0.062 flow=1.75g fhigh=2.25g rsource=50 cgate=40f

* supplies and bias
vdd vdd 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* one limiter a case, each on its own supply with its cascode gates (vcas) on it
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}

* 34 mV at 1.75 GHz
v1p s1p 0 dc 0 sin(0 {small/2} {flow} 0 0 0)
v1n s1n 0 dc 0 sin(0 {small/2} {flow} 0 0 180)
r1p s1p in1p {rsource}
r1n s1n in1n {rsource}
x1 vdd1 0 in1p in1n out1p out1n nbias vcmi vdd1 limiter
c1p out1p 0 {cgate}
c1n out1n 0 {cgate}

* 62 mV at 1.75 GHz
v2p s2p 0 dc 0 sin(0 {large/2} {flow} 0 0 0)
v2n s2n 0 dc 0 sin(0 {large/2} {flow} 0 0 180)
r2p s2p in2p {rsource}
r2n s2n in2n {rsource}
x2 vdd2 0 in2p in2n out2p out2n nbias vcmi vdd2 limiter
c2p out2p 0 {cgate}
c2n out2n 0 {cgate}

* 34 mV at 2.25 GHz, also the small-signal case
v3p s3p 0 dc 0 ac 0.5 sin(0 {small/2} {fhigh} 0 0 0)
v3n s3n 0 dc 0 ac 0.5 180 sin(0 {small/2} {fhigh} 0 0 180)
r3p s3p in3p {rsource}
r3n s3n in3n {rsource}
x3 vdd3 0 in3p in3n out3p out3n nbias vcmi vdd3 limiter
c3p out3p 0 {cgate}
c3n out3n 0 {cgate}

* 62 mV at 2.25 GHz
v4p s4p 0 dc 0 sin(0 {large/2} {fhigh} 0 0 0)
v4n s4n 0 dc 0 sin(0 {large/2} {fhigh} 0 0 180)
r4p s4p in4p {rsource}
r4n s4n in4n {rsource}
x4 vdd4 0 in4p in4n out4p out4n nbias vcmi vdd4 limiter
c4p out4p 0 {cgate}
c4n out4n 0 {cgate}

.save v(s3p) v(in3p) v(in3n) v(x3.gatep) v(x3.gaten) v(x3.stage1p) v(x3.stage1n) v(x3.stage2p) v(x3.stage2n)
.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n)
.save i(vdd3)

.control
* small-signal gain a stage at the upper tone
ac lin 1 2.25g 2.25g
let vin = v(in3p) - v(in3n)
let vgate = v(x3.gatep) - v(x3.gaten)
let vstage1 = v(x3.stage1p) - v(x3.stage1n)
let vstage2 = v(x3.stage2p) - v(x3.stage2n)
let vout = v(out3p) - v(out3n)
let gain_coupling = mag(vgate / vin)
let gain_stage1 = mag(vstage1 / vgate)
let gain_stage2 = mag(vstage2 / vstage1)
let gain_stage3 = mag(vout / vstage2)
let gain_total_db = db(vout / vin)
echo "gain_coupling = $&gain_coupling"
echo "gain_stage1 = $&gain_stage1"
echo "gain_stage2 = $&gain_stage2"
echo "gain_stage3 = $&gain_stage3"
echo "gain_total_db = $&gain_total_db"

* lower tone
ac lin 1 1.75g 1.75g
let gain_total_1g75_db = db((v(out3p) - v(out3n)) / (v(in3p) - v(in3n)))
echo "gain_total_1g75_db = $&gain_total_1g75_db"

* input capacitance a side, differential drive, at the centre
ac lin 1 2.016g 2.016g
* 50 ohm is rsource
let yin = (v(s3p) - v(in3p)) / 50 / v(in3p)
let cin_ff = 1e15 * imag(yin) / (2 * pi * 2.016e9)
echo "cin_ff = $&cin_ff"

* large signal, 20 ns window after 10 ns of settling
tran 5p 30n 0 5p
linearize
let first = 2000
let last = 5999
let t = time[first,last]
let d1 = v(out1p)[first,last] - v(out1n)[first,last]
let d2 = v(out2p)[first,last] - v(out2n)[first,last]
let d3 = v(out3p)[first,last] - v(out3n)[first,last]
let d4 = v(out4p)[first,last] - v(out4n)[first,last]

let out_small_1g75_mv = 500 * (vecmax(d1) - vecmin(d1))
let out_large_1g75_mv = 500 * (vecmax(d2) - vecmin(d2))
let out_small_2g25_mv = 500 * (vecmax(d3) - vecmin(d3))
let out_large_2g25_mv = 500 * (vecmax(d4) - vecmin(d4))
let out_ratio_1g75 = out_small_1g75_mv / out_large_1g75_mv
let out_ratio_2g25 = out_small_2g25_mv / out_large_2g25_mv
echo "out_small_1g75_mv = $&out_small_1g75_mv"
echo "out_large_1g75_mv = $&out_large_1g75_mv"
echo "out_ratio_1g75 = $&out_ratio_1g75"
echo "out_small_2g25_mv = $&out_small_2g25_mv"
echo "out_large_2g25_mv = $&out_large_2g25_mv"
echo "out_ratio_2g25 = $&out_ratio_2g25"

* fundamental of each output over whole periods, small against large
let wlow = 2 * pi * 1.75e9 * t
let whigh = 2 * pi * 2.25e9 * t
let z1 = mean(d1 * cos(wlow)) - j(mean(d1 * sin(wlow)))
let z2 = mean(d2 * cos(wlow)) - j(mean(d2 * sin(wlow)))
let z3 = mean(d3 * cos(whigh)) - j(mean(d3 * sin(whigh)))
let z4 = mean(d4 * cos(whigh)) - j(mean(d4 * sin(whigh)))
let phase_shift_1g75_deg = 180 / pi * cph(z1 / z2)
let phase_shift_2g25_deg = 180 / pi * cph(z3 / z4)
echo "phase_shift_1g75_deg = $&phase_shift_1g75_deg"
echo "phase_shift_2g25_deg = $&phase_shift_2g25_deg"

* supply current and output level of one limiter
let idd_ma = -1000 * mean(i(vdd3)[first,last])
let out_cm_v = mean(v(out3p)[first,last] + v(out3n)[first,last]) / 2
echo "idd_ma = $&idd_ma"
echo "out_cm_v = $&out_cm_v"
.endc
.end
