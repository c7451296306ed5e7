* daufsk discriminator: C1 into the tank node, varactor C2, V1 and V2 bias
.subckt discriminator v1p v1n v2p v2n vctrl vcm1 vss

* C1, 0.8 pF, bottom plate on the driven V1 side
XC1P v2p v1p sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1N v2n v1n sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* C2 varactor, gate on V2, channel and well on vctrl
* L=0.35 keeps the channel's delay near a tenth of the carrier period on the
* inversion edge, where an L=1 channel lagged enough to move the lock points by 0.2 V.
* 220 um2 puts every corner's lock point between 0.9 and 1.2 V.
XC2P vctrl v2p vctrl vctrl sky130_fd_pr__pfet_01v8 W=630 L=0.35 nf=60 ad=91.35 as=94.4 pd=647.4 ps=669
XC2N vctrl v2n vctrl vctrl sky130_fd_pr__pfet_01v8 W=630 L=0.35 nf=60 ad=91.35 as=94.4 pd=647.4 ps=669

* V2 at 0 V DC, 19 kohm keeps the tank Q
XR2P v2p vss vss sky130_fd_pr__res_high_po W=0.35 L=20
XR2N v2n vss vss sky130_fd_pr__res_high_po W=0.35 L=20

* V1 at vcm1, 10 kohm
XR1P v1p vcm1 vss sky130_fd_pr__res_high_po W=0.35 L=10
XR1N v1n vcm1 vss sky130_fd_pr__res_high_po W=0.35 L=10
.ends discriminator
