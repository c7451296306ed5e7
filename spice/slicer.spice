* daufsk continuous-time slicer
.subckt slicer vdd vss inp inn dout nbias en

* power-down control
XM20 sleep en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 sleep en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.5 against leakage at ff and 85 C

* preamp, 0.2 mA, 3 kohm loads for a gain near 5
XM1 tail1sw nbias vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM13 tail1 en tail1sw vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.2 mA at some 15 mV
XM2 qn inp tail1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM3 qp inn tail1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XR1 vdd qn vss sky130_fd_pr__res_high_po W=0.69 L=5.6
XR2 vdd qp vss sky130_fd_pr__res_high_po W=0.69 L=5.6

* differential to single-ended, 0.4 mA
XM4 tail2sw nbias vss vss sky130_fd_pr__nfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM14 tail2 en tail2sw vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 0.4 mA at some 15 mV
XM5 mir qp tail2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM6 sout qn tail2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* lvt mirror, a pfet_01v8 diode would leave no room at ss_cold
XM7 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM8 sout mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Both mirror nodes go to vdd in power-down. The lvt devices then see no drain
* voltage, where at ff and 85 C they would leak some 200 nA/um.
XM15 mir en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 sout en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverters to full rails
* first trip point raised toward the middle of the mirror output swing, which
* stops near the tail node, to even out rise and fall delays
XM9 x1 sout vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 x1 sout vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The last stage is a NOR with sleep, so dout is low in power-down. Its series
* pfets are twice the width of the inverter's they replace, and the one on sleep
* is hvt, since it blocks the full supply in power-down.
XM11 dout x1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 dout sleep vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 awake sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM12 dout x1 awake vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends slicer
