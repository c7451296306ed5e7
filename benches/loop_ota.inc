* RF-CF, OTA and filter capacitor from the detector to vctrl, tail step forced
vdd vdd 0 {vdd}
ibias vdd ibias_src 50u
rbias ibias_src ibias 50
xbias vdd 0 ibias en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

* detector outputs: Gilbert common mode and load resistance
vdetp sourcep 0 dc {vdd-0.35} ac 0.5
vdetn sourcen 0 dc {vdd-0.35} ac 0.5 180
rdetp sourcep detp 700
rdetn sourcen detn 700
xota vdd 0 detp detn vctrl nbias en hold ota

* 1 MH holds the operating point at the lock level and is open at the crossover
lhold vctrl anchor 1meg
vhold anchor 0 {vlock}

* The tail step is forced here so that each step gets a small-signal loop;
* the coarse detector's own switching is exercised by the chain bench.
vstep xota.acquire 0 {step_level}

.ac dec 40 10k 1g
.control
run
let gain = db(v(vctrl) / (v(detp) - v(detn)))
let phase = 180 / 3.14159265 * cph(v(vctrl) / (v(detp) - v(detn)))
set wr_singlescale
set wr_vecnames
wrdata ota_ac.dat gain phase
.endc
