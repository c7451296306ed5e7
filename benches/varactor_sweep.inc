* tank centre against vctrl and the lock point, with both limiters as load
vdd vdd 0 {vdd}
ibias vdd ibias_src 50u
rbias ibias_src ibias 50
xbias vdd 0 ibias nbias vcm1 vcmi vbl bias

* small-signal source as in the chain bench
vsourcep sourcep 0 dc 0 ac 0.5
vsourcen sourcen 0 dc 0 ac 0.5 180
rsourcep sourcep feedp 50
rsourcen sourcen feedn 50
ccouplep feedp inp 20p
ccouplen feedn inn 20p
.include tank.inc

xdisc inp inn lp ln vctrl vcm1 0 discriminator
vcontrol vctrl 0 dc 0

* both limiters load the network
xlima vdd 0 inp inn lop lon nbias vcmi limiter
xlimb vdd 0 lp ln rfp rfn nbias vcmi limiter

.control
op
let supply = v(vdd)
let step = 0.02
let points = floor(supply / step) + 1
let control = vector(points) * step
let centre = vector(points)
let tones = vector(points)
let pi = 3.14159265

* centre (90 degrees) and the tones' phase sum at each control voltage
let n = 0
while n < points
  let level = control[n]
  set level = "$&level"
  alter vcontrol dc = $level
  ac lin 141 1.4g 2.8g
  let phase = 180 / pi * ph((v(lp) - v(ln)) / (v(inp) - v(inn)))
  meas ac crossing when phase=90
  set found = "$&crossing"
  destroy
  ac lin 3 1.75g 2.25g
  let phase = 180 / pi * ph((v(lp) - v(ln)) / (v(inp) - v(inn)))
  let sum = phase[0] + phase[2] - 180
  set sum = "$&sum"
  destroy
  setplot op1
  let centre[n] = $found
  let tones[n] = $sum
  let n = n + 1
end

* lock: tones symmetric about 90 degrees on the rising C-V edge
let lock = -1
let gain = 0
let n = points - 1
while n > 0
  if tones[n - 1] > 0 & tones[n] <= 0 & lock < 0
    let share = tones[n - 1] / (tones[n - 1] - tones[n])
    let lock = control[n - 1] + share * step
    let gain = (centre[n - 1] - centre[n]) / step / 1e6
  end
  let n = n - 1
end
let dip = vecmin(centre) / 1e6
let at_zero = centre[0] / 1e6
let at_top = centre[points - 1] / 1e6
echo "vlock_v = $&lock"
echo "tuning_mhz_per_v = $&gain"
echo "centre_at_0v_mhz = $&at_zero"
echo "centre_at_vdd_mhz = $&at_top"
echo "centre_least_mhz = $&dip"
.endc
