* daufsk Gilbert-cell phase detector
.subckt gilbert vdd vss lop lon rfp rfn outp outn nbias vbl

* We split the detector into two half-current cells on the same loads, one with
* lo on the upper quad and rf on the lower pair, the other swapped. A single cell
* reads 12 degrees late on its lower input (the common-source node has to move
* before the current does), and in the pair that error cancels at 90 degrees.

* cell a: lo on top, rf below
* 0.5 mA, 100 um at 5 uA/um
XM1 taila nbias vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* 128 fF against about 25 fF of gate, 22 MHz high-pass with the 37 kohm bias
XC1 rfp grp sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC2 rfn grn sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XR1 vbl grp vss sky130_fd_pr__res_high_po W=0.35 L=40
XR2 vbl grn vss sky130_fd_pr__res_high_po W=0.35 L=40
XM2 na1 grp taila vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM3 na2 grn taila vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 8 um holds each input near 35 fF in all
XM4 outn lop na1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM5 outp lon na1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM6 outp lop na2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM7 outn lon na2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* cell b: rf on top, lo below
XM8 tailb nbias vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XC3 lop glp sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XC4 lon gln sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XR3 vbl glp vss sky130_fd_pr__res_high_po W=0.35 L=40
XR4 vbl gln vss sky130_fd_pr__res_high_po W=0.35 L=40
XM9 nb1 glp tailb vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM10 nb2 gln tailb vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM11 outn rfp nb1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM12 outp rfn nb1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM13 outp rfp nb2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM14 outn rfn nb2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* loads, 700 ohm, 5.73 um wide because their mismatch was the largest offset term
XR5 vdd outp vss sky130_fd_pr__res_high_po W=5.73 L=11
XR6 vdd outn vss sky130_fd_pr__res_high_po W=5.73 L=11
* 392 fF, with the wiring and the loads outside, puts the pole near 600 MHz
XC5 outp vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XC6 outn vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14
.ends gilbert
