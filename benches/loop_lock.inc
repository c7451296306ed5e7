* lock point alone: tones' phase sum about 90 degrees, coarse steps down from the top, then bisection
.include varactor_network.inc

.control
op
let supply = v(vdd)
let coarse = 0.05
let pi = 3.14159265
let high = floor(supply / coarse) * coarse
let low = high
let found = 0
let lock = -1

* phase sum at the top of the range
set level = "$&high"
alter vcontrol dc = $level
ac lin 3 1.75g 2.25g
let phase = 180 / pi * ph((v(lp) - v(ln)) / (v(inp) - v(inn)))
let sum = phase[0] + phase[2] - 180
set sum = "$&sum"
destroy
setplot op1
let sum_high = $sum

* coarse steps down to the first sign change on the rising C-V edge
while found = 0
  let low = high - coarse
  if low < 0
    break
  end
  set level = "$&low"
  alter vcontrol dc = $level
  ac lin 3 1.75g 2.25g
  let phase = 180 / pi * ph((v(lp) - v(ln)) / (v(inp) - v(inn)))
  let sum = phase[0] + phase[2] - 180
  set sum = "$&sum"
  destroy
  setplot op1
  let sum_low = $sum
  if sum_low > 0 & sum_high <= 0
    let found = 1
  else
    let high = low
    let sum_high = sum_low
  end
end

* bisection to about 1 mV
if found = 1
  let n = 0
  while n < 6
    let middle = (low + high) / 2
    set level = "$&middle"
    alter vcontrol dc = $level
    ac lin 3 1.75g 2.25g
    let phase = 180 / pi * ph((v(lp) - v(ln)) / (v(inp) - v(inn)))
    let sum = phase[0] + phase[2] - 180
    set sum = "$&sum"
    destroy
    setplot op1
    let sum_middle = $sum
    if sum_middle > 0
      let low = middle
      let sum_low = sum_middle
    else
      let high = middle
      let sum_high = sum_middle
    end
    let n = n + 1
  end
  let lock = low + (high - low) * sum_low / (sum_low - sum_high)
end
echo "vlock_v = $&lock"
.endc
