* daufsk detector: averaged output against input frequency, control held at the typical lock point
.param lerr=0
.param amp=60m
* lock point of the varactor bench at tt, nominal L
.param vlock=0.907
.param ramp=200n

* frequency steps
.param f1=1.5g f2=1.6g f3=1.7g f4=1.75g f5=1.8g
.param f6=1.9g f7=2.0g f8=2.1g f9=2.2g f10=2.25g
.param f11=2.3g f12=2.4g f13=2.5g
.csparam tone1={f1}
.csparam tone2={f2}
.csparam tone3={f3}
.csparam tone4={f4}
.csparam tone5={f5}
.csparam tone6={f6}
.csparam tone7={f7}
.csparam tone8={f8}
.csparam tone9={f9}
.csparam tone10={f10}
.csparam tone11={f11}
.csparam tone12={f12}
.csparam tone13={f13}

* The bias settles slowly after the ramp. The limiter swing and the Gilbert common
* mode settle with a time constant near 180 ns, and vcm1 with one near 2.4 us as it
* charges the 20 pF couplings through its divider. From 80 to 100 ns after a 20 ns
* ramp the average at 1.5 GHz read 717 mV, against 401 mV after 1 us. So we settle
* once for 1 us and then step the tone, 40 ns a frequency, instead of one short run
* a tone.
.param settle=1u dwell=40n
.csparam settle_time={settle}
.csparam dwell_time={dwell}

* cycles of the tone at the end of each step
.param p1={f1*(settle+dwell)}
.param p2={p1+f2*dwell}
.param p3={p2+f3*dwell}
.param p4={p3+f4*dwell}
.param p5={p4+f5*dwell}
.param p6={p5+f6*dwell}
.param p7={p6+f7*dwell}
.param p8={p7+f8*dwell}
.param p9={p8+f9*dwell}
.param p10={p9+f10*dwell}
.param p11={p10+f11*dwell}
.param p12={p11+f12*dwell}
.param p13={p12+f13*dwell}

.include ../spice/daufsk.spice
.include tank.inc

* phase-continuous steps of one tone, amp peak differential behind 50 ohm and 20 pF a side
vcycles cycles 0 pwl(
+ 0 0 {settle+1*dwell} {p1} {settle+2*dwell} {p2} {settle+3*dwell} {p3}
+ {settle+4*dwell} {p4} {settle+5*dwell} {p5} {settle+6*dwell} {p6} {settle+7*dwell} {p7}
+ {settle+8*dwell} {p8} {settle+9*dwell} {p9} {settle+10*dwell} {p10} {settle+11*dwell} {p11}
+ {settle+12*dwell} {p12} {settle+13*dwell} {p13}
+ )
bsourcep sourcep 0 v={amp/2}*sin(2*3.14159265*v(cycles))
bsourcen sourcen 0 v={-amp/2}*sin(2*3.14159265*v(cycles))
rsourcep sourcep feedp 50
rsourcen sourcen feedn 50
ccouplep feedp inp 20p
ccouplen feedn inn 20p

* supply and bias
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias_src 50u
rbias ibias_src ibias 50

* The control follows the supply up, so that the OTA's output junctions do not
* conduct into an unpowered rail.
vcontrol vctrl 0 pwl(0 0 {ramp} {vlock})

xdut vdd 0 inp inn lp ln ibias en hold vctrl dout daufsk
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1
.include integration.inc
.tran 10p {settle+13*dwell}
.save v(xdut.detp) v(xdut.detn)

.control
run
linearize
compose frequencies values $&tone1 $&tone2 $&tone3 $&tone4 $&tone5 $&tone6 $&tone7 $&tone8 $&tone9 $&tone10 $&tone11 $&tone12 $&tone13
let count = length(frequencies)
let det_mv = vector(count)
let ripple_mv = vector(count)
let drift = 0

* the chain's det, averaged over whole periods in the last 20 ns of each step,
* and the change between the halves of that window
let det = v(xdut.detp) - v(xdut.detn)
let step = time[1] - time[0]
let n = 0
while n < count
  let f = frequencies[n]
  let last = floor((settle_time + (n + 1) * dwell_time) / step)
  let first = last - floor(floor(20n * f) / f / step) + 1
  let middle = last - floor(floor(10n * f) / f / step)
  let det_mv[n] = 1000 * mean(det[first, last])
  let ripple_mv[n] = 1000 * (vecmax(det[first, last]) - vecmin(det[first, last]))
  let change = 1000 * abs(mean(det[middle + 1, last]) - mean(det[first, middle]))
  if change > drift
    let drift = change
  end
  let value = det_mv[n]
  let mhz = f / 1e6
  set mhz = "$&mhz"
  echo "det_{$mhz}mhz_mv = $&value"
  let n = n + 1
end
echo "det_drift_mv = $&drift"

* first zero crossing, and the slope there from its two points
let zero = 0
let slope = 0
let n = 1
while n < count
  if det_mv[n - 1] * det_mv[n] <= 0 & zero = 0
    let share = det_mv[n - 1] / (det_mv[n - 1] - det_mv[n])
    let zero = (frequencies[n - 1] + share * (frequencies[n] - frequencies[n - 1])) / 1e6
    let slope = (det_mv[n] - det_mv[n - 1]) / (frequencies[n] - frequencies[n - 1]) * 1e6
  end
  let n = n + 1
end
if zero > 0
  echo "det_zero_mhz = $&zero"
  echo "det_slope_mv_per_mhz = $&slope"
else
  echo "detector_sweep: the averaged output does not cross zero"
end

* table into the run folder
set sweep = $curplot
setplot new
let frequency_mhz = {$sweep}.frequencies / 1e6
let det_mv = {$sweep}.det_mv
let ripple_mv = {$sweep}.ripple_mv
setscale frequency_mhz
set wr_singlescale
set wr_vecnames
wrdata detector_sweep.dat det_mv ripple_mv
.endc
.end
