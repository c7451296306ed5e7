* daufsk discriminator: C1 into the tank node, varactor C2, V1 and V2 bias
.subckt discriminator v1p v1n v2p v2n vctrl vcm1 vss

* C1, 0.8 pF, bottom plate on the driven V1 side
XC1P v2p v1p sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1N v2n v1n sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* C2 varactor, gate on V2, channel and well on vctrl
* 220 um2 at L=1: the lock points of every corner land between 0.8 and 1.3 V
XC2P vctrl v2p vctrl vctrl sky130_fd_pr__pfet_01v8 W=220 L=1 nf=22 ad=31.9 as=34.8 pd=231.6 ps=252.6
XC2N vctrl v2n vctrl vctrl sky130_fd_pr__pfet_01v8 W=220 L=1 nf=22 ad=31.9 as=34.8 pd=231.6 ps=252.6

* V2 at 0 V DC, 19 kohm keeps the tank Q
XR2P v2p vss vss sky130_fd_pr__res_high_po W=0.35 L=20
XR2N v2n vss vss sky130_fd_pr__res_high_po W=0.35 L=20

* V1 at vcm1, 10 kohm
XR1P v1p vcm1 vss sky130_fd_pr__res_high_po W=0.35 L=10
XR1N v1n vcm1 vss sky130_fd_pr__res_high_po W=0.35 L=10

* estimated wire, tank node to limiter B and the pads
CW2P v2p vss 20f
CW2N v2n vss 20f
* estimated wire, MIM bottom plate and V1 routing
CW1P v1p vss 40f
CW1N v1n vss 40f
.ends discriminator
