* daufsk bias: master diode, gate line, common-mode references, power-down switches
.subckt bias vdd vss ibias en nbias vcm1 vcmi vbl vcas

* master diode, 5 uA/um at L=0.5 like every mirror
* It stays on in power-down, so nbias keeps its charge and the tails come back in
* tens of ns instead of the gate line's 0.7 us.
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* gate line filter, keeps tail switching off the mirrors
XR0 ibias nbias vss sky130_fd_pr__res_high_po W=0.35 L=20
XC0 nbias vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* power-down control
XM20 sleep en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 sleep en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.5 leaks pA at ff and 85 C, L=0.15 some 40 nA/um

* pfet reference mirror, 50 uA per leg
XM1 prefsw nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XM7 pref en prefsw vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA at some 15 mV
XM8 pref en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ legs fully off in power-down
XM2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9
XM3 ncmi pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9
XM4 nbl pref vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9

* limiter input level: Vgs of an input device plus tail room
XM5 ncmi ncmi scmi vss sky130_fd_pr__nfet_01v8 W=3.3 L=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XR1 scmi vss vss sky130_fd_pr__res_high_po W=0.35 L=7
XR2 ncmi vcmi vss sky130_fd_pr__res_high_po W=0.35 L=10
XC1 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* Gilbert lower-pair level, same structure
XM6 nbl nbl sbl vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XR3 sbl vss vss sky130_fd_pr__res_high_po W=0.35 L=1.2
XR4 nbl vbl vss sky130_fd_pr__res_high_po W=0.35 L=10
XC2 vbl vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* pairs off at their gate bias in power-down
XM9 vcmi sleep vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 vbl sleep vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* limiter cascode gates
* The limiter's stages 2 and 3 are DC-coupled, so with stage 1 off their pairs sit
* fully on. Pulling the cascode gates to vss stops all three stages.
XM11 vcas sleep vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate current only, some 10 ns with XC3 and the gates
XM12 vcas sleep vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3 vcas vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ AC ground for the cascode gates' common-mode kick

* V1 common mode, half supply
* Open at both ends in power-down, so vcm1 keeps its level on the input's
* capacitance. Opened at the bottom alone it rose to vdd with a 0.7 us time
* constant, and C1 carried that ramp into V2 and through the varactor into vctrl.
XM14 vcm1top sleep vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR5 vcm1top vcm1 vss sky130_fd_pr__res_high_po W=0.35 L=100
XR6 vcm1 vcm1bottom vss sky130_fd_pr__res_high_po W=0.35 L=100
XM13 vcm1bottom en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias
