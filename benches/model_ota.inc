* OTA: offset, full-imbalance current and coarse average in each tail step
.param vcm={vdd-0.35}
.param vhold=1
.param tstep=100n

vdd vdd 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* detector source, 700 ohm a side at the Gilbert common mode, 0.1 V step for the averages
vcm cm 0 {vcm}
vdiff hdiff 0 dc 0 pwl(0 0 {tstep} 0 {tstep+1n} 0.1)
ep sp cm hdiff 0 0.5
en cm sn hdiff 0 0.5
rp sp detp 700
rn sn detn 700

* output held, tail step forced
xota vdd 0 detp detn vctrl nbias en hold ota
vout vctrl 0 dc {vhold} ac 1
vstep xota.acquire 0 0

* discriminator and bench tank on vctrl for the capacitance, no RF
xdisc tone1p tone1n tone2p tone2n vctrl vcm1 0 discriminator
ltank tone2p tone2n 6n

.save v(vdd) i(vout) v(xota.averagep) v(xota.averagen)

.control
op
let supply = v(vdd)
set supplyv = "$&supply"
destroy

* current at full imbalance, the zero crossing and the slope around it, at the lock point
* The slope is the secant over +-20 mV, not the tangent at zero. Near zero drop the
* filter capacitor's switch passes little current at ss_cold, so the tangent there reads
* a third of the slope that the OTA shows 10 mV away, and the data's residue swings the
* OTA's input wider than that.
alter vstep dc = 0
dc vdiff -0.5 0.5 0.5
let i_track_neg = i(vout)[0]
let i_track_pos = i(vout)[2]
echo "i_track_pos = $&i_track_pos"
echo "i_track_neg = $&i_track_neg"
destroy
dc vdiff -20m 20m 0.2m
meas dc zero_track when i(vout)=0
let slope_track = (i(vout)[length(i(vout)) - 1] - i(vout)[0]) / 40m
echo "offset_track_v = $&zero_track"
echo "gm_track_s = $&slope_track"
destroy

alter vstep dc = $supplyv
dc vdiff -0.5 0.5 0.5
let i_acq_neg = i(vout)[0]
let i_acq_pos = i(vout)[2]
echo "i_acq_pos = $&i_acq_pos"
echo "i_acq_neg = $&i_acq_neg"
destroy
dc vdiff -20m 20m 0.2m
meas dc zero_acq when i(vout)=0
let slope_acq = (i(vout)[length(i(vout)) - 1] - i(vout)[0]) / 40m
echo "offset_acq_v = $&zero_acq"
echo "gm_acq_s = $&slope_acq"
destroy

* coarse average after the detector step: 50 % to 80 % of the way is ln 2.5 time constants
tran 1n 700n
let average = v(xota.averagep) - v(xota.averagen)
meas tran base find average at=99n
meas tran final find average at=700n
let half = base + 0.5 * (final - base)
let most = base + 0.8 * (final - base)
set halfv = "$&half"
set mostv = "$&most"
meas tran acq_half when average=$halfv rise=1 td=100n
meas tran acq_most when average=$mostv rise=1 td=100n
let tau_acq_s = (acq_most - acq_half) / 0.9162907
echo "tau_acq_s = $&tau_acq_s"
destroy

alter vstep dc = 0
tran 2n 4.6u
let average = v(xota.averagep) - v(xota.averagen)
meas tran base find average at=99n
meas tran final find average at=4.6u
let half = base + 0.5 * (final - base)
let most = base + 0.8 * (final - base)
set halfv = "$&half"
set mostv = "$&most"
meas tran track_half when average=$halfv rise=1 td=100n
meas tran track_most when average=$mostv rise=1 td=100n
let tau_track_s = (track_most - track_half) / 0.9162907
echo "tau_track_s = $&tau_track_s"
destroy

* current at full imbalance against the held output, each tail step
* Below about 0.4 V the output device leaves saturation and then conducts from the tail,
* so the OTA sources current into vctrl whatever its input. The curve bends sharply
* there, so the levels are 50 mV apart.
echo "level_points = 35"
echo "level_step_v = 0.05"
alter vstep dc = $supplyv
alter vdiff dc = 0.5
dc vout 0 1.7 0.05
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  let value = i(vout)[$n]
  echo "source_acq_$n = $&value"
end
destroy
alter vdiff dc = -0.5
dc vout 0 1.7 0.05
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  let value = i(vout)[$n]
  echo "sink_acq_$n = $&value"
end
destroy
alter vstep dc = 0
alter vdiff dc = 0.5
dc vout 0 1.7 0.05
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  let value = i(vout)[$n]
  echo "source_track_$n = $&value"
end
destroy
alter vdiff dc = -0.5
dc vout 0 1.7 0.05
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  let value = i(vout)[$n]
  echo "sink_track_$n = $&value"
end
destroy

* capacitance on vctrl against its level, filter capacitor, varactor and OTA output
alter vstep dc = $supplyv
alter vdiff dc = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  let level = 0.05 * $n
  alter vout dc = $&level
  ac lin 1 100k 100k
  let value = -imag(i(vout)) / (2 * pi * 100e3)
  echo "cap_$n = $&value"
  destroy
end
.endc
