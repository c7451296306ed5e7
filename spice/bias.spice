* daufsk bias: master diode, gate line, common-mode references
.subckt bias vdd vss ibias nbias vcm1 vcmi vbl

* master diode, 5 uA/um at L=0.5 like every mirror
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* gate line filter, keeps tail switching off the mirrors
XR0 ibias nbias vss sky130_fd_pr__res_high_po W=0.35 L=20
XC0 nbias vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* pfet reference mirror, 50 uA per leg
XM1 pref nbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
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

* V1 common mode, half supply
XR5 vdd vcm1 vss sky130_fd_pr__res_high_po W=0.35 L=100
XR6 vcm1 vss vss sky130_fd_pr__res_high_po W=0.35 L=100
.ends bias
