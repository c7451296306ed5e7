* noise at the limiters' inputs: source resistors, bench tank, discriminator and both limiters
* No KLU here, since it breaks .noise.
.include varactor_network.inc
.csparam vlock={vlock}

.control
let level = vlock
set levelv = "$&level"
alter vcontrol dc = $levelv

* gain from each limiter's input to its output
ac lin 3 1.75g 2.25g
let gain_a = mag((v(lop) - v(lon)) / (v(inp) - v(inn)))
let gain_b = mag((v(rfp) - v(rfn)) / (v(lp) - v(ln)))
let middle_a = gain_a[1]
let middle_b = gain_b[1]
set gain_a1 = "$&middle_a"
set gain_b1 = "$&middle_b"
destroy

* output noise of each limiter, referred back through its gain; the middle point is 2 GHz
noise v(lop, lon) vsourcep lin 3 1.75g 2.25g
setplot noise1
let out_a = onoise_spectrum[1]^2
set out_a = "$&out_a"
noise v(rfp, rfn) vsourcep lin 3 1.75g 2.25g
setplot noise3
let out_b = onoise_spectrum[1]^2
set out_b = "$&out_b"

* noise on the input nodes themselves, for the record
noise v(inp, inn) vsourcep lin 3 1.75g 2.25g
setplot noise5
let node_a = onoise_spectrum[1]^2
set node_a = "$&node_a"
noise v(lp, ln) vsourcep lin 3 1.75g 2.25g
setplot noise7
let node_b = onoise_spectrum[1]^2

let noise_v1_v2_per_hz = $out_a / $gain_a1^2
let noise_v2_v2_per_hz = $out_b / $gain_b1^2
let node_v1_v2_per_hz = $node_a
let node_v2_v2_per_hz = node_b
let limiter_gain_a = $gain_a1
let limiter_gain_b = $gain_b1
echo "noise_v1_v2_per_hz = $&noise_v1_v2_per_hz"
echo "noise_v2_v2_per_hz = $&noise_v2_v2_per_hz"
echo "node_v1_v2_per_hz = $&node_v1_v2_per_hz"
echo "node_v2_v2_per_hz = $&node_v2_v2_per_hz"
echo "limiter_gain_a = $&limiter_gain_a"
echo "limiter_gain_b = $&limiter_gain_b"
.endc
