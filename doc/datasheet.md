# daufsk datasheet

daufsk is a non-coherent FSK demodulator for SKY130 at 1.8 V. It takes a two-tone IF, 1.75 GHz for a 0 and 2.25 GHz for a 1, and delivers CMOS data at 200 Mb/s. It has been simulated at 400 Mb/s as well. The input drives a C1-L-C2 network whose output leads or lags its input by about 50 degrees with the tone. Two limiters square both sides of the network and a Gilbert cell multiplies them, so the detector output is positive for one tone and negative for the other, and a continuous-time slicer turns it into data.

The network's centre drifts with process, temperature and the external inductor, so daufsk centres itself. An OTA integrates the averaged detector output onto a 20 pF filter capacitor, whose voltage (vctrl) tunes the varactor C2 until the two tones sit symmetrically about 90 degrees. With the recommended tank that happens at the tones' RMS frequency, 2.016 GHz. The OTA has two tail steps: 24 uA while the detector average is far from zero, to lock within 2 us, and 6 uA once it has stayed near zero for 200 ns, to ride through data with little ripple. No trim is needed. Two CMOS inputs set the mode. en at 0 powers daufsk down with the centre kept on the filter capacitor, so a packet after a short sleep needs only a 1 us preamble, and hold at 1 freezes the centering through a packet while data keeps flowing.

```
 inp/inn ──┬──────────────────────► limiter A ──► lo ──┐
   (V1)    │                                           ├─► gilbert ──► det ──┬─► slicer ──► dout
           C1   lp/ln (V2, 0 V DC)       MIM coupling   │                     │
           └──┬───────────────────────► limiter B ──► rf ──┘                   RF-CF
              │                                                               │
      external L (Q=5)  C2 gate on V2, well on vctrl ◄── filter C ◄── OTA ◄───┘
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | IF input (V1), biased inside to half the supply through poly resistors. Drive it through a coupling capacitor |
| lp, ln | analog | V2, held at 0 V DC inside. The tank inductor goes between them |
| ibias | input | 50 uA into the master nfet diode |
| en | input | CMOS, 1 runs the demodulator, 0 powers it down with vctrl kept |
| hold | input | CMOS, 1 freezes the centering while the rest keeps running |
| vctrl | analog | filter capacitor, for observation. Load it with no more than a probe |
| dout | output | CMOS data, 1 for the 2.25 GHz tone, 0 in power-down |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Tones | | 1.75 and 2.25 | | GHz |
| Data rate | | 200 | 400 | Mb/s |
| Source level, peak differential behind 50 ohm and 20 pF a side | 30 | 60 | | mV |
| Bias current | | 50 | | uA |
| Tank inductor, differential, Q of 5 at 2.016 GHz | 5.4 | 6 | 6.6 | nH |
| Longest run of one tone, hold at 0 | | | 32 | bits |
| Preamble of 1010 before data | 2 | | | us |
| Preamble after a power-down of at most 1 ms | 1 | | | us |
| Packet with hold at 1 | | | 1 | ms |
| dout load | | one standard-cell input | | |

The inductor's loss should be split as in the verification benches: a series resistance of w0 L/10 and a parallel resistance of 10 w0 L at 2.016 GHz. A constant Q centres the loop at the tones' RMS frequency. A parallel resistance alone centres it at their geometric mean, 1.984 GHz, which costs about 30 MHz of symmetry. The source level at the minimum is the stretch case of the model below.

## Electrical characteristics

Over the locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), each with high R and C, and ff_cold (1.98 V, -40 C) with low R and C. Each chain figure is taken with the inductor 10 % low and 10 % high, from a discharged filter capacitor unless the row says VDD, with a 60 mV source and a 200 ns supply ramp. Typical is the mean of the tt runs. All six blocks are their capacitance-only extraction (extracted). Every figure in this table comes from the sign-off run that `.ci/run` made in a clean clone at revision c20d88c (`signoff run signoff/daufsk.toml`), written by `tclsh tcl/datasheet_table.tcl build/signoff/daufsk/spec/values.csv`. en is at 1 and hold at 0 in every chain run.

| Parameter | Conditions | Min | Typ | Max | Unit | Runs | Netlist |
|---|---|---|---|---|---|---|---|
| Supply current | over the PRBS7, L nominal | 9.417 | 9.417 | 9.417 | mA | 1 | extracted |
| Lock time from 0 V | L at -10 and +10 % | 0.815 | 0.876 | 1.451 | us | 8 | extracted |
| Lock time from VDD | L at +10 % | 0.949 | 1.041 | 1.21 | us | 4 | extracted |
| Slicer-input eye, differential | PRBS7, 60 mV input | 555.6 | 663.7 | 830.4 | mV | 8 | extracted |
| vctrl ripple, peak to peak | over the PRBS7 | 24.85 | 29.52 | 35.44 | mV | 8 | extracted |
| vctrl ripple, peak to peak | PRBS7 and 31 ones | 56.3 | 66.54 | 76.3 | mV | 8 | extracted |
| vctrl distance to either rail | over the PRBS7 | 0.5375 | 0.7935 | 0.9425 | V | 8 | extracted |
| Bit errors over the PRBS7 | 60 mV input | 0 | 0 | 0 |  | 8 | extracted |
| Centering loop phase margin | worse tail step | 66.01 | 79.54 | 81.49 | deg | 8 | extracted |
| Centre error from offsets | 40 mismatch samples at ss_cold | 12.81 | - | 31.5 | MHz | 40 | extracted |
| Time to tracking | ff, 85 C, from the release of the start-up hold, OTA with an ideal quiet detector | 170.9 | - | 170.9 | ns | 1 | extracted |
| Coarse detector acquiring after a supply ramp | 200 ns and 20 us ramps with the detector 100 mV off zero during the ramp, share of vdd | 0.9932 | 0.9968 | 0.999 |  | 16 | extracted |
| Supply current in power-down | en at 0, bias current left out | 0.01312 | 0.02522 | 0.06428 | uA | 4 | extracted |
| Supply current in power-down | en at 0, ff, 1.98 V, 85 C | 0.5906 | - | 0.5906 | uA | 1 | extracted |
| Leakage into vctrl in power-down | en at 0, vctrl at 1.0 V | 0.0005768 | 0.009153 | 0.06081 | nA | 4 | extracted |
| Leakage into vctrl with hold at 1 | detector at a full tone, vctrl at 1.0 V | 0.0005723 | 0.001121 | 0.002127 | nA | 4 | extracted |
| Step on vctrl when en falls |  | 0.8158 | 1.45 | 2.474 | mV | 4 | extracted |
| Step on vctrl when hold rises |  | 0.05763 | 0.1664 | 0.1664 | mV | 4 | extracted |
| Lock after en rises | vctrl 50 mV above the lock point, 1 us preamble | 0.402 | 0.402 | 0.402 | us | 1 | extracted |

The blocks on their own at tt, from the runs named, which were made before the other four blocks were drawn, with the limiter and Gilbert cell extracted:

| Parameter | Value | Run |
|---|---|---|
| Limiter small-signal gain at 2.25 GHz | 25.8 dB | limiter bench, within the `model` bench of the sign-off run |
| Limiter output at 34 mV over the output at 62 mV, 2.25 GHz | 0.84 to 0.93 over the corners | the limiter's own sign-off, `signoff run signoff/limiter.toml` |
| Detector slope at the typical lock point | -1.85 mV/MHz (chord from 2.0 to 2.1 GHz) | detector sweep, `make curves` |
| Detector output at 1.75 and 2.25 GHz | +340 and -326 mV | detector sweep, `make curves` |
| Detector zero with vctrl at the typical lock point | 2018.7 MHz | detector sweep, `make curves` |
| Tuning gain at lock | 1140 MHz/V | varactor sweep, `make curves` |
| Slicer delay at 80 mV | 0.25 ns | slicer bench, within the `model` bench |
| Input-referred noise at limiter A's and limiter B's inputs, near 2 GHz | 3.8 and 4.2 nV/rtHz | `.noise` of the network with both limiters, tank and source resistors, within the `model` bench |

## Typical curves

The control voltage from each rail at every corner, from the sign-off run at revision 674a6a4, before the modes and before the OTA's input pair was widened. The modes moved the chain's figures by at most 0.04 us and 0.4 mV, but the wider pair took up to 0.4 us off the lock and about 5 % off the eye, so these curves show the older, slower approach. They were not redrawn, because `make plots` needs gnuplot and every run of `make curves` and `make ber`, which were not repeated. The dashed line is the end of the preamble. Runs from VDD use the inductor 10 % high, the harder pairing for that rail.

![vctrl from 0 V and from VDD at every corner](plots/vctrl_corners.png)

The slicer-input eye over the PRBS7 at tt with the nominal inductor, and at the worst corner, ff_cold with the inductor 10 % high (the same run at 674a6a4):

![eye at tt](plots/eye_tt_lerr_0.png)

![eye at ff_cold, L +10 %](plots/eye_ff_cold_lerr_0.1.png)

The discriminator's centre against vctrl, the averaged detector output against input frequency with vctrl held at the typical lock point (0.907 V), and the limiter's output against input level at 2.016 GHz, all at tt from `make curves` on revision 674a6a4:

![centre against vctrl](plots/centre_vctrl.png)

![detector against frequency](plots/detector_sweep.png)

![limiter output against input](plots/limiter_sweep.png)

Bit errors against input level on the model, below.

## Sensitivity

Bit errors against the source level come from the model at tt with the nominal inductor (`make ber`, the `model_ber` bench, revision ae84434). The model takes its parameters from the block benches at tt, and its two limiters add seeded Gaussian phase noise sized from a `.noise` run of the discriminator network with both limiters, the bench tank and the source resistors in place (3.8 and 4.2 nV/rtHz at the inputs of limiter A and limiter B near 2 GHz). That noise is an estimate from `.noise`, since ngspice's devices are silent in a transient. The kit's res_high_po does make noise in `.noise`: a one-resistor run gave 4kTR to within 1e-6 at 27 C and -40 C, and the sign-off row poly_resistor_noise holds its density to that of a plain resistor of the same value at every corner. Each level runs 2 us of 1010 and then 100000 bits of PRBS15 at a 50 ps step, and errors are counted at the best single latency found over the first 500 bits.

| Source level (mV peak differential) | Bits | Errors | Bit-error ratio |
|---|---|---|---|
| 10 | 100000 | 49852 | 0.50 |
| 15 | 100000 | 184 | 1.8e-3 |
| 17 | 100000 | 0 | below 1e-5 |
| 20 | 100000 | 0 | below 1e-5 |
| 22 | 100000 | 0 | below 1e-5 |
| 25 | 100000 | 0 | below 1e-5 |
| 30 | 100000 | 0 | below 1e-5 |
| 60 | 100000 | 0 | below 1e-5 |

![bit errors against input level](plots/ber.png)

The sensitivity for a ratio of 1e-3 is 17 mV, the first level below it (15 mV gives 1.8e-3), and the run is free of errors from 17 mV up. The fall is set by gain, not by noise. At 15 mV a run of 20000 bits gave 184 errors with noise and 182 without, the same count as in 100000 bits, so the errors all fall early in the data while the loop is still settling, and at 10 mV the loop does not lock. The model derates the Gilbert cell linearly once a limiter no longer reaches its full swing, which is pessimistic, so the transistors may reach a little lower. The 60 mV of the verification benches leaves a margin of about 11 dB.

## Second data rate

daufsk also runs at 400 Mb/s with the same tones (a modulation index of 1.25) and no change to the circuit. The packet keeps its 2 us of 1010 (800 bits), then PRBS7 and 31 ones.

On the transistors at every locked corner, limiter and Gilbert cell extracted, L at -10 % from 0 V and +10 % from VDD (`make chain-400`, revision 98f147e):

| Corner, start | Lock | Errors | Eye | Ripple | Ripple with 31 ones | Margin |
|---|---|---|---|---|---|---|
| tt, -10 % from 0 V | 0.943 us | 0 | 537 mV | 15.6 mV | 34.3 mV | 0.773 V |
| tt, +10 % from VDD | 1.053 us | 0 | 527 mV | 16.0 mV | 35.0 mV | 0.827 V |
| ss_cold, -10 % from 0 V | 1.220 us | 0 | 676 mV | 14.9 mV | 30.8 mV | 0.536 V |
| ss_cold, +10 % from VDD | 1.153 us | 0 | 661 mV | 14.9 mV | 31.1 mV | 0.676 V |
| ss_hot, -10 % from 0 V | 1.088 us | 0 | 634 mV | 12.9 mV | 28.8 mV | 0.698 V |
| ss_hot, +10 % from VDD | 1.194 us | 0 | 618 mV | 13.8 mV | 28.9 mV | 0.688 V |
| ff_cold, -10 % from 0 V | 0.841 us | 0 | 430 mV | 18.7 mV | 40.1 mV | 0.852 V |
| ff_cold, +10 % from VDD | 0.971 us | 0 | 417 mV | 19.4 mV | 41.0 mV | 0.958 V |

On the model at every locked corner (`make model-rate`, revision 5ced994), each corner's parameters from its own block benches:

| Corner, L error | Lock | Errors | Eye | Ripple | Ripple with 31 ones | Margin |
|---|---|---|---|---|---|---|
| tt, -10 % | 1.456 us | 0 | 460 mV | 12.9 mV | 27.9 mV | 0.758 V |
| tt, +10 % | 1.261 us | 0 | 458 mV | 12.9 mV | 30.4 mV | 0.842 V |
| ss_cold, -10 % | 1.560 us | 0 | 573 mV | 11.5 mV | 26.8 mV | 0.529 V |
| ss_cold, +10 % | 1.600 us | 0 | 571 mV | 11.9 mV | 27.9 mV | 0.669 V |
| ss_hot, -10 % | 1.634 us | 0 | 556 mV | 11.6 mV | 24.4 mV | 0.698 V |
| ss_hot, +10 % | 1.513 us | 0 | 556 mV | 11.9 mV | 25.7 mV | 0.691 V |
| ff_cold, -10 % | 1.304 us | 0 | 288 mV | 12.6 mV | 29.9 mV | 0.845 V |
| ff_cold, +10 % | 1.127 us | 0 | 287 mV | 12.4 mV | 33.1 mV | 0.971 V |

Every 200 Mb/s row holds at 400 Mb/s in both. The ripple halves, since one-sided runs last half as long. The eye shrinks, by 10 to 18 % on the transistors (most at ff_cold) and by about a quarter on the model, which reads low at 400 Mb/s as it does at ff_cold. The block that limits it is the discriminator with the external tank: its time constant Q/(pi fc), about 0.71 ns at tt (Q of 4.5 from the varactor sweep), leaves e^(-1.25/0.71), about 17 %, of a phase step unsettled at the bit centre, against 3 % at 200 Mb/s. The Gilbert cell's output pole (442 MHz, 0.36 ns) leaves 3 %, and the slicer's 0.23 ns delay only shifts the sampling point. A faster rate would need a lower tank Q, which costs detector slope.

## The model

A real-number model of the chain in SystemVerilog (`model/`, run in Icarus) carries the records too long for the transistors: the bit-error sweep, and the second data rate at every corner. It works in the phase domain, one module a block, and takes every block figure from the block benches at the corner it runs at (`model/README.md` has its equations and a table of its parameters with the bench that sets each). In the sign-off run at revision 51c2f3b, where the discriminator, OTA, slicer and bias were schematics with estimated wire loads, at tt with the nominal inductor:

| Figure | Model | Transistors |
|---|---|---|
| Eye | 626.3 mV | 613.1 mV |
| Eye error, model against transistors | 2.2 % (limit 15 %) | |
| Lock time from 0 V | 1.098 us | 0.848 us |
| vctrl ripple over the PRBS7 | 25.6 mV | 29.3 mV |
| Bit errors at 30 mV with L at -15 % (from 0 V) and +15 % (from VDD) | 0 | 0 at every locked corner (`make stretch-chain`) |

The stretch case runs on the transistors too, as a record: 30 mV at the source, L at -15 % from 0 V and +15 % from VDD, limiter and Gilbert cell extracted (`make stretch-chain`, revision 98f147e):

| Corner | Lock, -15 % from 0 V and +15 % from VDD | Errors | Eye | Ripple with 31 ones | Margin |
|---|---|---|---|---|---|
| tt | 1.067 and 1.111 us | 0 and 0 | 490 and 489 mV | 59.8 and 63.7 mV | 0.697 and 0.791 V |
| ss_cold | 1.274 and 1.175 us | 0 and 0 | 739 and 715 mV | 56.7 and 58.2 mV | 0.483 and 0.701 V |
| ss_hot | 1.312 and 1.293 us | 0 and 0 | 543 and 532 mV | 49.4 and 52.4 mV | 0.613 and 0.650 V |
| ff_cold | 0.915 and 1.007 us | 0 and 0 | 434 and 435 mV | 70.8 and 75.3 mV | 0.782 and 0.927 V |

The model's eye agrees within 5 % at every locked corner but ff_cold, where it reads about a quarter low, and its lock is up to a third late. The late lock comes from the first microsecond after the supply ramp, where the bias is still settling, which the model leaves out. The low eye at ff_cold is not explained yet. Both err on the safe side.

## Start-up

The supply may ramp in 200 ns to 20 us, with the bias current present or rising with the supply. A start-up hold keeps the coarse detector acquiring until its comparators have headroom, and with the detector 100 mV off zero during the ramp it comes up acquiring at every corner after both ramps (at least 0.993 of vdd on its acquire output). With a quiet input the coarse detector hands over to tracking during a slow ramp, so it fails to stay acquiring after the 20 us ramp. From a discharged filter capacitor the loop locks within 1.451 us (ss_cold, L -10 %), and from VDD within 1.210 us (ss_hot), in the sign-off run at revision c20d88c on the six extracted blocks. Data sent before lock may be wrong, which is why the packet starts with 2 us of 1010.

## Power-down, wake and hold

en at 0 powers daufsk down. Every current stops but the bias current into ibias, which keeps the master diode on so that nbias stays charged. The limiter and Gilbert pairs are turned off at their gates (vcmi and vbl to vss, and the limiter cascodes through vcas), the OTA, comparator, start-up, slicer and pfet reference tails by series switches, and the RF-CF and vcm1 dividers are opened. The OTA's output is held at vdd behind its open switch. dout is low. The filter capacitor is cut off from the OTA by a transmission gate of standard-threshold devices, so vctrl keeps the centre. hold at 1 opens the same gate while everything else runs, so the centering freezes and dout stays valid. The MAC sets hold once the preamble is over and clears it at the end of the packet.

| Parameter | Conditions | Worst | Limit | Unit |
|---|---|---|---|---|
| Supply current in power-down, bias current left out | every locked corner | 0.064 (ss_hot) | 1 | uA |
| Supply current in power-down, bias current left out | ff, 1.98 V, 85 C | 0.59 | 10 | uA |
| dout in power-down | every locked corner | 0.000026 (ss_hot) | 0.1 | V |
| Leakage into vctrl, en at 0, vctrl at 1.0 V | every locked corner and ff at 85 C | 0.061 (ss_hot) | 1 | nA |
| Leakage into vctrl, hold at 1, detector at a full tone, vctrl at 1.0 V | every locked corner and ff at 85 C | 0.0021 (ss_cold) | 1 | nA |
| Step on vctrl when en falls | every locked corner | 2.47 (ff_cold) | 5 | mV |
| Step on vctrl when hold rises | every locked corner | 0.17 (tt) | 5 | mV |
| Tails back after en rises, detector common mode within 10 % | every locked corner | 79 (ss_cold) | | ns |
| OTA current through the closed switch while acquiring, vctrl at 1.0 V | every locked corner | 22.0 (ss_cold, sourcing) | at least 18 | uA |
| Lock after en rises, vctrl 50 mV off the lock point, 1 us preamble | every locked corner, L at -10 and +10 %, both sides | 0.653 (ss_hot, L +10 %, from above) | 1 | us |
| Bit errors over the PRBS7 after a warm start | the same 16 runs | 0 | 0 | |

The power-down figures and the OTA's current come from the sign-off run at revision c20d88c on the six extracted blocks (the powerdown bench on the whole chain, the hold_leak bench on the OTA). The warm start's row across the corners comes from `make wake` on revision 51c2f3b, 16 runs with the limiter and the Gilbert cell extracted and the other blocks as schematics, which was not run again on the drawn blocks, and the tails' return from revision 691733c. The sign-off run at c20d88c holds the warm start at tt, from 59.5 mV above the drawn chain's lock point with L at +10 %, where it locks in 0.402 us.

The hold leakage sits at the simulator's floor (gmin puts about 1 pA per volt on every junction), and the library that the sign-off loads has no n-well to substrate diode for the varactor's well on vctrl. The kit's card for that diode gives well under 1e-20 A for the varactor wells even at 85 C, an estimate that leaves the switch and the junctions on the node as the only leakage. We therefore specify the sleep from the 1 nA limit rather than from the simulated pA: at 1 nA the 20 pF filter capacitor moves by 50 mV in 1 ms, and a warm start from 50 mV off the lock point locks within the 1 us preamble. A power-down of up to 1 ms is followed by the short preamble. After a longer one, or after a supply ramp, the packet starts with the 2 us preamble.

Warm start. When en rises the tails come back in 30 to 80 ns. The coarse detector's start-up hold is held for 85 to 170 ns more by an RC on en (ff_cold to ss_hot, a hand deck of the bias block and the OTA), so the timer counts its 200 ns of acquisition only once the detector carries signal. The loop then tracks from where it stopped.

Hold. With hold at 1, runs of one tone no longer move the centre, so the 32-bit limit on runs of one tone applies only with hold at 0. With hold at 1 the packet length is bounded by the leakage alone, 1 ms at the 1 nA limit as for a power-down. The real-number model gives zero errors over a PRBS7, 1000 ones and a PRBS7 with hold set after the preamble at every locked corner with L at -10 % and +10 % (`make hold-run` on the circuits of revision fc7338d), and so do the transistors at tt with the nominal tank, where vctrl moved by 0.17 mV over the 1000 ones (`make hold-chain` on revision fc7338d, limiter and Gilbert cell extracted).

## Runs of one tone

With hold at 0, a run of one tone drives the OTA at its tracking slew for as long as it lasts. daufsk tolerates runs of up to 32 equal bits of either tone (160 ns at 200 Mb/s), which covers a PRBS31 payload, with vctrl within 88.5 to 97.6 mV peak to peak and no bit errors at ff_cold, the worst corner (`make run-length`, revision 51c2f3b, extracted). Runs of 56 bits still gave no errors but moved vctrl by 129 to 139 mV. Longer runs need a line code or hold at 1.

## Crossed corners

The locked corners pair slow transistors with high R and C and fast ones with low R and C, and reach 85 C only when slow. The chain was run at twelve crossings of the ranges, eight that cross process, supply, temperature and passives and the skewed corners sf and fs with typical passives at 1.62 V and -40 C and at 1.98 V and 85 C, each with L at -10 % from 0 V and +10 % from VDD (`make crossings-chain`, revision 98f147e, extracted). Every run locked within 2 us with no bit errors, and every row of the specification held. The weakest figures are at the hot low-R and hot fast crossings:

| Figure | Where | Worst | Limit or aim |
|---|---|---|---|
| Lock time from 0 V | ff, 1.62 V, 85 C, low R and C, L -10 % | 1.163 us | 1.6 us, a sign-off row |
| Lock time from VDD | ff, 1.98 V, 85 C, low R and C, L +10 % | 1.797 us | 2 us |
| Slicer-input eye | ff, 1.62 V, 85 C, low R and C, L -10 % | 229 mV | at least 80 mV |
| Detector average at the end of the preamble | ff, 1.98 V, 85 C, low R and C, L +10 % from VDD | -14.0 mV | 15 mV to lock, 7.5 mV aim |

Our own aims of 1.6 us and 7.5 mV are missed from VDD at ff, 1.62 V and 1.98 V, and at fs, 1.98 V, all at 85 C, by the OTA's systematic offset, and both are listed as open. Two own budgets fall short at the hot low-R crossings and are listed as open too: the limiter gives 0.64 of its full output at 34 mV and 2.25 GHz, and the varactor's tuning gain is 566 MHz/V against 600 MHz/V.

## Mismatch

The centre error from the Gilbert cell's and the OTA's offsets was run on 40 fixed-seed mismatch samples at ss_cold (`offset` bench on the extracted Gilbert cell, OTA, slicer and bias, in the sign-off run above). The worst sample is 31.5 MHz against 50 MHz, at revision c20d88c. Merged fingers carry the mismatch of their whole area (the note on merged fingers). The RF-CF dividers' power-down switches are drawn as two devices, so the run sees their mismatch too. There is no trim.

## Layout

Every block is drawn in Magic from the kit's device generators by a script of its own under layout/, and every chain, offset, loop, power-down and wake run simulates the six blocks' capacitance-only extraction. Each block is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS and meets its own row at the four locked corners, each in a configuration of its own (`signoff run signoff/BLOCK.toml`). The macro that places them is not drawn yet.

| Block | Size | Area | Matching |
|---|---|---|---|
| limiter | 69.61 x 46.20 um | 3216 um2 | input pairs and cascodes ABBA with end dummies, loads side by side |
| gilbert | 53.97 x 52.16 um | 2815 um2 | pairs and quads ABBA, tails interdigitated, loads a cross-coupled quad, vss tracks between and beside the lo and rf pairs |
| discriminator | 114.36 x 34.90 um | 3991 um2 | varactor halves a 2 by 2 common-centroid quad in one n-well on vctrl, C1 and the bias resistors mirrored |
| ota | 245.0 x 212.1 um | 51955 um2 | input pair ABBAABBA with end dummies, mirror side by side, RF-CF dividers interleaved, each comparator pair ABBA |
| slicer | 31.5 x 52.8 um | 1663 um2 | both pairs ABBA with end dummies, loads and mirror side by side |
| bias | 66.4 x 65.0 um | 4316 um2 | master diode beside its copy, pfet mirror interleaved with dummies, reference legs side by side |

The OTA takes three quarters of the area. Its 19 pF filter capacitor is twelve 28 um MIMs, and most of the rest is the routing channels between its rows of small devices. The varactor's n-well on vctrl is 1556 um2. The drawn blocks carry their own wiring, which moved the figures against the schematics with estimated wire loads: the slicer's delay at 80 mV went from 0.32 to 0.47 ns at ss_hot, the centre at vctrl = 0 fell by 28 to 47 MHz, most of it from the form in which the extraction writes the varactor, and the coarse detector hands back to tracking some 70 to 130 ns later. The varactor's gate resistance, about 8 ohm a half with each finger contacted at one end, is in no run, and a hand run with it took 16 % off the eye at tt.

![limiter layout](plots/layout_limiter.png)

![Gilbert cell layout](plots/layout_gilbert.png)

![discriminator layout](plots/layout_discriminator.png)

![OTA layout](plots/layout_ota.png)

![slicer layout](plots/layout_slicer.png)

![bias layout](plots/layout_bias.png)

## Application notes

The input common mode (vcm1) is set by a half-supply divider of about 45 kohm. Large coupling capacitors on inp and inn charge through it, and with the 20 pF of the verification benches V1's DC level settles with a time constant of about 2.4 us. Only V1's DC level moves, since limiter A is MIM-coupled, and no figure above depends on it.

vctrl is the filter capacitor itself. A probe of more than a few pF slows the lock, and any leakage to a rail pulls the centre.
