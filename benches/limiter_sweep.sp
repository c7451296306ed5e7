* limiter: output amplitude against input level at 2.016 GHz

* source impedance, Gilbert gate load, levels in V peak differential
.param freq=2.016g rsource=50 cgate=40f
.param level1=3m level2=5m level3=10m level4=20m level5=34m level6=50m level7=80m level8=120m

* supplies and bias
vdd vdd 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* one limiter a level, each on its own supply with its cascode gates (vcas) on it
vdd1 vdd1 0 {vdd}
v1p s1p 0 dc 0 sin(0 {level1/2} {freq} 0 0 0)
v1n s1n 0 dc 0 sin(0 {level1/2} {freq} 0 0 180)
r1p s1p in1p {rsource}
r1n s1n in1n {rsource}
x1 vdd1 0 in1p in1n outp_1 outn_1 nbias vcmi vdd1 limiter
c1p outp_1 0 {cgate}
c1n outn_1 0 {cgate}

vdd2 vdd2 0 {vdd}
v2p s2p 0 dc 0 sin(0 {level2/2} {freq} 0 0 0)
v2n s2n 0 dc 0 sin(0 {level2/2} {freq} 0 0 180)
r2p s2p in2p {rsource}
r2n s2n in2n {rsource}
x2 vdd2 0 in2p in2n outp_2 outn_2 nbias vcmi vdd2 limiter
c2p outp_2 0 {cgate}
c2n outn_2 0 {cgate}

vdd3 vdd3 0 {vdd}
v3p s3p 0 dc 0 sin(0 {level3/2} {freq} 0 0 0)
v3n s3n 0 dc 0 sin(0 {level3/2} {freq} 0 0 180)
r3p s3p in3p {rsource}
r3n s3n in3n {rsource}
x3 vdd3 0 in3p in3n outp_3 outn_3 nbias vcmi vdd3 limiter
c3p outp_3 0 {cgate}
c3n outn_3 0 {cgate}

vdd4 vdd4 0 {vdd}
v4p s4p 0 dc 0 sin(0 {level4/2} {freq} 0 0 0)
v4n s4n 0 dc 0 sin(0 {level4/2} {freq} 0 0 180)
r4p s4p in4p {rsource}
r4n s4n in4n {rsource}
x4 vdd4 0 in4p in4n outp_4 outn_4 nbias vcmi vdd4 limiter
c4p outp_4 0 {cgate}
c4n outn_4 0 {cgate}

vdd5 vdd5 0 {vdd}
v5p s5p 0 dc 0 sin(0 {level5/2} {freq} 0 0 0)
v5n s5n 0 dc 0 sin(0 {level5/2} {freq} 0 0 180)
r5p s5p in5p {rsource}
r5n s5n in5n {rsource}
x5 vdd5 0 in5p in5n outp_5 outn_5 nbias vcmi vdd5 limiter
c5p outp_5 0 {cgate}
c5n outn_5 0 {cgate}

vdd6 vdd6 0 {vdd}
v6p s6p 0 dc 0 sin(0 {level6/2} {freq} 0 0 0)
v6n s6n 0 dc 0 sin(0 {level6/2} {freq} 0 0 180)
r6p s6p in6p {rsource}
r6n s6n in6n {rsource}
x6 vdd6 0 in6p in6n outp_6 outn_6 nbias vcmi vdd6 limiter
c6p outp_6 0 {cgate}
c6n outn_6 0 {cgate}

vdd7 vdd7 0 {vdd}
v7p s7p 0 dc 0 sin(0 {level7/2} {freq} 0 0 0)
v7n s7n 0 dc 0 sin(0 {level7/2} {freq} 0 0 180)
r7p s7p in7p {rsource}
r7n s7n in7n {rsource}
x7 vdd7 0 in7p in7n outp_7 outn_7 nbias vcmi vdd7 limiter
c7p outp_7 0 {cgate}
c7n outn_7 0 {cgate}

vdd8 vdd8 0 {vdd}
v8p s8p 0 dc 0 sin(0 {level8/2} {freq} 0 0 0)
v8n s8n 0 dc 0 sin(0 {level8/2} {freq} 0 0 180)
r8p s8p in8p {rsource}
r8n s8n in8n {rsource}
x8 vdd8 0 in8p in8n outp_8 outn_8 nbias vcmi vdd8 limiter
c8p outp_8 0 {cgate}
c8n outn_8 0 {cgate}

.save v(outp_1) v(outn_1) v(outp_2) v(outn_2) v(outp_3) v(outn_3) v(outp_4) v(outn_4)
.save v(outp_5) v(outn_5) v(outp_6) v(outn_6) v(outp_7) v(outn_7) v(outp_8) v(outn_8)

.control
* 40 whole periods after 10 ns of settling, as in the limiter bench
let period = 1 / 2.016e9
let tstop = 10n + 40 * period
let tfrom = tstop - 40 * period
tran 5p $&tstop $&tfrom
linearize
let wt = 2 * pi * 2.016e9 * time
let input_mv = vector(8)
let output_peak_mv = vector(8)
let output_fundamental_mv = vector(8)

* output peak as half the differential peak to peak, fundamental over whole periods
let k = 1
while k <= 8
  set k = "$&k"
  let source = @v{$k}p[sin]
  let level = 2000 * source[1]
  let d = v(outp_$k) - v(outn_$k)
  let peak = 500 * (vecmax(d) - vecmin(d))
  let first = 2000 * sqrt(mean(d * cos(wt)) ^ 2 + mean(d * sin(wt)) ^ 2)
  let input_mv[k - 1] = level
  let output_peak_mv[k - 1] = peak
  let output_fundamental_mv[k - 1] = first
  set level = "$&level"
  echo "out_{$level}mv_mv = $&peak"
  echo "fundamental_{$level}mv_mv = $&first"
  let k = k + 1
end
let ratio = output_peak_mv[4] / output_peak_mv[7]
let small_gain_db = 20 * log10(output_fundamental_mv[0] / input_mv[0])
echo "out_ratio_34_120 = $&ratio"
echo "small_gain_db = $&small_gain_db"

* table into the run folder
set sweep = $curplot
setplot new
let input_mv = {$sweep}.input_mv
let output_peak_mv = {$sweep}.output_peak_mv
let output_fundamental_mv = {$sweep}.output_fundamental_mv
setscale input_mv
set wr_singlescale
set wr_vecnames
wrdata limiter_sweep.dat output_peak_mv output_fundamental_mv
.endc
.end
