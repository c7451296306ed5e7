* centering OTA: RF-CF, five-transistor OTA, coarse detector, filter capacitor
.subckt ota vdd vss detp detn vctrl nbias

* RF-CF dividers
XR1 detp filterp vss sky130_fd_pr__res_high_po W=1.41 L=63.83 $ 15 over 45 kohm, ratio 0.74
XR2 filterp vss vss sky130_fd_pr__res_high_po W=1.41 L=193.89
XC1 filterp vss sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3 $ 10 ns together with the pair's gates
XR3 detn filtern vss sky130_fd_pr__res_high_po W=1.41 L=63.83
XR4 filtern vss vss sky130_fd_pr__res_high_po W=1.41 L=193.89
XC2 filtern vss sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3
CWfilterp filterp vss 20f $ estimated wire
CWfiltern filtern vss 20f $ estimated wire

* input pair and mirror
XM1 mirror filterp tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ L=4 for gain, DIBL holds L=1 near 100
XM2 vctrl filtern tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt keeps XM1 out of triode at ss_cold
XM4 vctrl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* two-step tail
* Widths follow the measured current. Below about 2 um a device loses some 0.4 um of width,
* so 5 uA/um would give only 4.6 and 16 uA.
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6 uA, tracking
XM6 boost nbias vss vss sky130_fd_pr__nfet_01v8 W=4.1 L=0.5 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ 18 uA more while acquiring
XM7 tail acquire boost vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWacquire acquire vss 10f $ estimated wire

* filter capacitor, 19 pF, the varactor adds about 1 pF
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=68.8 L=68.8
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=68.8 L=68.8
CWvctrl vctrl vss 30f $ estimated wire

* coarse average
XR5 filterp averagep vss sky130_fd_pr__res_high_po W=0.35 L=149.56 $ 150 kohm, 300 ns with XC5 and the comparator gates
XC5 averagep vss sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13
XR6 filtern averagen vss sky130_fd_pr__res_high_po W=0.35 L=149.56
XC6 averagen vss sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13
CWaveragep averagep vss 15f $ estimated wire
CWaveragen averagen vss 15f $ estimated wire

* faster average while acquiring
* A 70 kohm path beside XR5 and XR6 brings the average to about 100 ns, so it
* comes back inside the window soon after the loop has centred. Tracking keeps
* the full 300 ns, which a long run of one tone must not trip.
XR7 filterp speedp vss sky130_fd_pr__res_high_po W=0.35 L=75
XR8 filtern speedn vss sky130_fd_pr__res_high_po W=0.35 L=75
XM63 speedp acquire averagep vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM64 speedp track averagep vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM65 speedn acquire averagen vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM66 speedn track averagen vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window comparators
* Each trips once its plus input exceeds the minus input by the drop of half its tail
* current across the source resistor (times the slope factor). Outputs fall outside.
XM101 loadnearp averagen tailnearp vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM102 nearp averagep sourcenearp vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR10 sourcenearp tailnearp vss sky130_fd_pr__res_high_po W=0.35 L=6.8 $ 40 mV at the detector
XM103 loadnearp loadnearp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM104 nearp loadnearp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM105 tailnearp nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM201 loadnearn averagep tailnearn vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM202 nearn averagen sourcenearn vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR20 sourcenearn tailnearn vss sky130_fd_pr__res_high_po W=0.35 L=6.8
XM203 loadnearn loadnearn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM204 nearn loadnearn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM205 tailnearn nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM301 loadfarp averagen tailfarp vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM302 farp averagep sourcefarp vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR30 sourcefarp tailfarp vss sky130_fd_pr__res_high_po W=0.35 L=11.5 $ 190 mV, above a 120 ns run of one tone
XM303 loadfarp loadfarp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM304 farp loadfarp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM305 tailfarp nbias vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.5 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 20 uA, wide for a tight threshold
XM401 loadfarn averagep tailfarn vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM402 farn averagen sourcefarn vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR40 sourcefarn tailfarn vss sky130_fd_pr__res_high_po W=0.35 L=11.5
XM403 loadfarn loadfarn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM404 farn loadfarn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM405 tailfarn nbias vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.5 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38

* acquisition timer
* timer high means acquiring. While acquiring, it discharges at 5.9 uA only while both near
* outputs are high and is reset to vdd as soon as one falls, so tracking starts after 300 ns
* inside the window. While tracking, it is held low until a far output falls.
* A quiet DC point settles in tracking, so a start in acquisition needs timer at vdd
* (an .ic in the testbench, like vctrl).
XM50 sink nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5.9 uA
XM51 timer nearp series vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM52 series nearn sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM53 timer track sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM54 reset track vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM55 timer nearp reset vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM56 timer nearn reset vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM57 timer farp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM58 timer farn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC7 timer vss sky130_fd_pr__cap_mim_m3_1 W=31.2 L=31.2 $ 300 ns to the inverter threshold

* mode outputs
XM59 track timer vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM60 track timer vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM61 acquire track vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM62 acquire track vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ota
