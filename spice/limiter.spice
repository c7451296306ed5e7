* daufsk limiter: MIM-coupled input, three cascoded resistor-loaded nfet pairs
.subckt limiter vdd vss inp inn outp outn nbias vcmi vcas

* input coupling and bias
* top plate (c0) on the input so the driving node does not carry the bottom plate
XC1 inp gatep sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XC2 inn gaten sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* about 37 kohm, high-pass corner near 15 MHz
XR1 gatep vcmi vss sky130_fd_pr__res_high_po W=0.35 L=40
XR2 gaten vcmi vss sky130_fd_pr__res_high_po W=0.35 L=40

* stage 1
* 15 uA/um, near moderate inversion for gm/Id without too much gate load
XM11 mid1n gatep tail1 vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM12 mid1p gaten tail1 vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* The cascodes keep the pair's Cgd out of the previous stage's Miller load. Their
* gates come from the bias block on vcas, at vdd when running and at vss in
* power-down. Stages 2 and 3 are DC-coupled, so turning off stage 1 alone would
* leave them fully on at 2.4 mA.
XM13 stage1n vcas mid1n vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM14 stage1p vcas mid1p vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 1.2 mA tail, 240 um at 5 uA/um
XM15 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=16 ad=34.8 as=39.15 pd=244.6 ps=275.2
* about 600 ohm, 0.36 V drop at typical
XR11 vdd stage1n vss sky130_fd_pr__res_high_po W=2.85 L=4
XR12 vdd stage1p vss sky130_fd_pr__res_high_po W=2.85 L=4

* stage 2
XM21 mid2n stage1p tail2 vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM22 mid2p stage1n tail2 vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM23 stage2n vcas mid2n vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM24 stage2p vcas mid2p vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM25 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=16 ad=34.8 as=39.15 pd=244.6 ps=275.2
XR21 vdd stage2n vss sky130_fd_pr__res_high_po W=2.85 L=4
XR22 vdd stage2p vss sky130_fd_pr__res_high_po W=2.85 L=4

* stage 3
XM31 mid3n stage2p tail3 vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM32 mid3p stage2n tail3 vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM33 outn vcas mid3n vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM34 outp vcas mid3p vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM35 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=16 ad=34.8 as=39.15 pd=244.6 ps=275.2
* about 380 ohm. The smaller drop (0.23 V) is for the Gilbert quad's headroom.
XR31 vdd outn vss sky130_fd_pr__res_high_po W=2.85 L=2
XR32 vdd outp vss sky130_fd_pr__res_high_po W=2.85 L=2
.ends limiter
