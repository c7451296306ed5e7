* centering OTA: RF-CF, five-transistor OTA, coarse detector, filter capacitor and its switch
.subckt ota vdd vss detp detn vctrl nbias en hold

* RF-CF dividers
XR1 detp filterp vss sky130_fd_pr__res_high_po W=1.41 L=31.92 $ 7.5 over 22.5 kohm, ratio 0.75, low enough for the pair's gates
XR2 filterp bottomp vss sky130_fd_pr__res_high_po W=1.41 L=96.95
XC1 filterp vss sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3 $ 11 ns together with the pair's gates
XR3 detn filtern vss sky130_fd_pr__res_high_po W=1.41 L=31.92
XR4 filtern bottomn vss sky130_fd_pr__res_high_po W=1.41 L=96.95
* Open in power-down, where both detector outputs sit at vdd and each divider
* would draw 60 uA through the Gilbert loads. Some 200 ohm against 22.5 kohm, and
* drawn as two devices so that the offset bench sees their mismatch.
XM92 bottomp en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM93 bottomn en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 filtern vss sky130_fd_pr__cap_mim_m3_1 W=12.3 L=12.3

* input pair and mirror
* W/L=20 keeps the pair near weak inversion at 12 uA a side, where W/L=5 left it
* moderately inverted with a linear range near +-190 mV at its gates. The preamble's
* detector average is often below that, so the loop never slewed at its 24 uA. L=4
* holds the systematic offset at the hot fast corners, where vctrl sits far below the
* mirror's diode.
XM1 mirror filterp tail vss sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 drive filtern tail vss sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt keeps XM1 out of triode at ss_cold
XM4 drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM94 mirror en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror off in power-down
* With the mirror off and the switch open, drive floated in power-down and drifted by
* some 0.1 V/us for microseconds, which its 10 fF of wiring beside vctrl carried in as
* 1 nA. Held at vdd it stays put. L=0.5 leaks pA into the running OTA at ff and 85 C.
XM98 drive en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* two-step tail
* Widths follow the measured current. Below about 2 um a device loses some 0.4 um of width,
* so 5 uA/um would give only 4.6 and 16 uA.
XM95 tail en sink vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both steps off in power-down
XM5 sink nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6 uA, tracking
XM6 boost nbias vss vss sky130_fd_pr__nfet_01v8 W=4.1 L=0.5 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ 18 uA more while acquiring
XM7 sink acquire boost vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter capacitor switch
* Standard-threshold devices at L=0.5 leak pA when open, even at ff and 85 C,
* where an lvt pfet would leak microamps into vctrl. At ss_cold both devices are
* near threshold with vctrl at the lock points, so they are wider than the 24 uA
* alone asks. The OTA is a current source, and the drop across the gate costs
* only output swing while it slews.
XM96 drive close vctrl vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM97 drive closeb vctrl vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* switch closed with en at 1 and hold at 0
XM80 released hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM81 released hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM82 closeb en stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM83 stack released vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM84 closeb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM85 closeb released vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM86 close closeb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM87 close closeb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* filter capacitor, 19 pF, the varactor adds about 1 pF
* The kit's MIM is at most 30 um on a side, so the two 68.8 um plates are drawn as
* twelve 28 um units. The area is 0.6 % less and the longer perimeter makes it up:
* 0.2 % more capacitance at nominal, 0.7 % more at the high corner.
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=28 L=28 m=6
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=28 L=28 m=6

* coarse average
XR5 filterp averagep vss sky130_fd_pr__res_high_po W=0.35 L=299 $ 300 kohm, 600 ns with XC5 and the comparator gates
XC5 averagep vss sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13
XR6 filtern averagen vss sky130_fd_pr__res_high_po W=0.35 L=299
XC6 averagen vss sky130_fd_pr__cap_mim_m3_1 W=28.13 L=28.13

* faster average while acquiring
* A 40 kohm path beside XR5 and XR6 brings the average to about 70 ns, so it
* comes back inside the window soon after the loop has centred. Tracking keeps
* the full 600 ns, which a long run of one tone must not trip.
* The switches sit near 1 V with body effect, where a plain pfet is barely on at
* ss and -40 C, so the pfet is lvt.
XR7 filterp speedp vss sky130_fd_pr__res_high_po W=0.35 L=40
XR8 filtern speedn vss sky130_fd_pr__res_high_po W=0.35 L=40
XM63 speedp acquire averagep vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM64 speedp track averagep vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM65 speedn acquire averagen vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM66 speedn track averagen vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* window comparators
* Each trips once its plus input exceeds the minus input by the drop of half its tail
* current across the source resistor (times the slope factor). Outputs fall outside.
XM101 loadnearp averagen tailnearp vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM102 nearp averagep sourcenearp vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR10 sourcenearp tailnearp vss sky130_fd_pr__res_high_po W=0.35 L=6.8 $ 40 mV at the detector
XM103 loadnearp loadnearp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM104 nearp loadnearp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM105 tailnearpswitch nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM108 tailnearp en tailnearpswitch vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM201 loadnearn averagep tailnearn vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM202 nearn averagen sourcenearn vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR20 sourcenearn tailnearn vss sky130_fd_pr__res_high_po W=0.35 L=6.8
XM203 loadnearn loadnearn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM204 nearn loadnearn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM205 tailnearnswitch nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM208 tailnearn en tailnearnswitch vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM301 loadfarp averagen tailfarp vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM302 farp averagep sourcefarp vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR30 sourcefarp tailfarp vss sky130_fd_pr__res_high_po W=0.35 L=11.5 $ 190 mV, well above the tracking average of 31 equal bits
XM303 loadfarp loadfarp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM304 farp loadfarp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM305 tailfarpswitch nbias vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.5 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 20 uA, wide for a tight threshold
XM308 tailfarp en tailfarpswitch vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM401 loadfarn averagep tailfarn vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM402 farn averagen sourcefarn vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR40 sourcefarn tailfarn vss sky130_fd_pr__res_high_po W=0.35 L=11.5
XM403 loadfarn loadfarn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM404 farn loadfarn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM405 tailfarnswitch nbias vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.5 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
XM408 tailfarn en tailfarnswitch vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator outputs inside the window in power-down
* With the detector at vdd both inputs of each comparator are on, so an output
* pulled low would draw the mirror's current through its pair and source resistor.
* Pulled high, every node of the comparator sits at vdd. The start-up hold still
* holds the timer in acquisition.
XM109 nearp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM209 nearn en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM309 farp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM409 farn en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* full-swing comparator outputs
* The comparator outputs stop 0.16 to 0.2 V short of vdd, which reads as half on to a
* pfet at ff and 85 C, so the timer only ever sees these inverted copies.
XM106 abovenear nearp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM107 abovenear nearp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM206 belownear nearn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM207 belownear nearn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM306 abovefar farp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM307 abovefar farp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM406 belowfar farn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM407 belowfar farn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start-up hold
* A replica of the comparator inputs, denser so that it needs more headroom, has to
* out-sink a 6 uA pfet before waiting falls. Until then the timer is held at vss.
XM501 waiting averagep replicatail vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM502 waiting averagen replicatail vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM503 replicaswitch nbias vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 12 uA
XM509 replicatail en replicaswitch vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM510 waiting en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold in power-down, so a wake starts acquiring
XM511 waiting awake vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake hold
* After en rises the averages still sit near vdd, so the replica has headroom at
* once and the timer would count its 200 ns while the detector is dead and then
* through its wake transient. An RC on en keeps the hold for 85 to 170 ns more.
XR9 en enslow vss sky130_fd_pr__res_high_po W=0.35 L=82 $ about 75 kohm
XC8 enslow vss sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 m=2 $ 2 pF, two units since a MIM is at most 30 um; 0.25 % more capacitance than one 32 um plate
XM512 asleep enslow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM513 asleep enslow vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM514 awake asleep vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM515 awake asleep vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM504 waiting chargebias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 6 uA
XM505 ready waiting vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM506 ready waiting vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM507 starting ready vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM508 starting ready vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* acquisition timer
* timer low means acquiring, which is also where a discharged capacitor starts. While
* acquiring it charges at 6 uA only inside the near window and is reset to vss outside
* it, so tracking follows 200 ns inside the window. Tracking holds it at vdd until a far
* comparator trips.
XM50 chargeswitch nbias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6 uA
XM71 chargebias en chargeswitch vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM72 chargebias en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer and hold pfets off in power-down
XM51 chargebias chargebias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM52 charge chargebias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM53 inside abovenear charge vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM54 timer belownear inside vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM55 timer acquire charge vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM56 timer acquire reset vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 against leakage at ff and 85 C
XM57 reset abovenear vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM58 reset belownear vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM59 timer abovefar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM60 timer belowfar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM61 timer starting vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC7 timer vss sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5 $ 200 ns to the inverter threshold, so a lock late in the preamble still hands over before the data

* mode outputs
XM67 acquire timer vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM68 acquire timer vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM69 track acquire vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM70 track acquire vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ota
