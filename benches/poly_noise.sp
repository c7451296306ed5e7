* res_high_po thermal noise against a plain resistor of the same value
.param width=0.35 length=40
iin 0 a dc 0 ac 1
xr a 0 0 sky130_fd_pr__res_high_po w={width} l={length}
iref 0 b dc 0 ac 1
rref b 0 40k

.control
ac lin 3 1meg 100meg
let resistance = real(v(a))[1]
let kohm = resistance / 1e3
set ohms = "$&resistance"
alter rref resistance = $ohms
noise v(a) iin lin 3 1meg 100meg
setplot noise1
let poly = onoise_spectrum[1]^2
set poly = "$&poly"
noise v(b) iref lin 3 1meg 100meg
setplot noise3
let plain = onoise_spectrum[1]^2
let ratio = $poly / plain
echo "noise_ratio = $&ratio"
echo "resistance_kohm = $&ac1.kohm"
.endc
.end
