* tank centre against vctrl and the lock point, with both limiters as load
.include varactor_network.inc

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

* centre table and the tank at the lock point, written for the model
* These go to files only, so that the figures below stay the bench's figures.
set wr_singlescale
set wr_vecnames
setplot new
let control = op1.control
let centre = op1.centre
setscale control
wrdata varactor_table.dat centre
setplot op1
if lock >= 0
  set level = "$&lock"
  alter vcontrol dc = $level
  ac lin 141 1.4g 2.8g
  let phase = 180 / pi * ph((v(lp) - v(ln)) / (v(inp) - v(inn)))
  let v2_per_v1 = mag((v(lp) - v(ln)) / (v(inp) - v(inn)))
  let v1_per_vs = mag((v(inp) - v(inn)) / (v(sourcep) - v(sourcen)))
  wrdata varactor_lock.dat phase v2_per_v1 v1_per_vs
  destroy
  setplot op1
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
