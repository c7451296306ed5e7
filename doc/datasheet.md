# daufsk datasheet

daufsk is a non-coherent FSK demodulator for SKY130 at 1.8 V. It takes a two-tone IF, 1.75 GHz for a 0 and 2.25 GHz for a 1, and delivers CMOS data at 200 Mb/s. It has been simulated at 400 Mb/s as well. The input drives a C1-L-C2 network whose output leads or lags its input by about 50 degrees with the tone. Two limiters square both sides of the network and a Gilbert cell multiplies them, so the detector output is positive for one tone and negative for the other, and a continuous-time slicer turns it into data.

The network's centre drifts with process, temperature and the external inductor, so daufsk centres itself. An OTA integrates the averaged detector output onto a 20 pF filter capacitor, whose voltage (vctrl) tunes the varactor C2 until the two tones sit symmetrically about 90 degrees. With the recommended tank that happens at the tones' RMS frequency, 2.016 GHz. The OTA has two tail steps: 24 uA while the detector average is far from zero, to lock within 2 us, and 6 uA once it has stayed near zero for 200 ns, to ride through data with little ripple. No trim is needed.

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
| vctrl | analog | filter capacitor, for observation. Load it with no more than a probe |
| dout | output | CMOS data, 1 for the 2.25 GHz tone |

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
| Longest run of one tone | | | 32 | bits |
| Preamble of 1010 before data | 2 | | | us |
| dout load | | one standard-cell input | | |

The inductor's loss should be split as in the verification benches: a series resistance of w0 L/10 and a parallel resistance of 10 w0 L at 2.016 GHz. A constant Q centres the loop at the tones' RMS frequency. A parallel resistance alone centres it at their geometric mean, 1.984 GHz, which costs about 30 MHz of symmetry. The source level at the minimum is the stretch case of the model below.

## Electrical characteristics

Over the locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), each with high R and C, and ff_cold (1.98 V, -40 C) with low R and C. Each chain figure is taken with the inductor 10 % low and 10 % high, from a discharged filter capacitor unless the row says VDD, with a 60 mV source and a 200 ns supply ramp. Typical is the mean of the tt runs. The limiter and the Gilbert cell are their capacitance-only extraction (extracted), the other blocks their schematics with estimated wire loads (schematic). Every figure in this table comes from the sign-off run that `.ci/run` made in a clean clone at revision 674a6a4 (`signoff run signoff/daufsk.toml`), written by `tclsh tcl/datasheet_table.tcl build/signoff/daufsk/spec/values.csv`.

| Parameter | Conditions | Min | Typ | Max | Unit | Runs | Netlist |
|---|---|---|---|---|---|---|---|
| Supply current | over the PRBS7, L nominal | 9.374 | 9.374 | 9.374 | mA | 1 | extracted |
| Lock time from 0 V | L at -10 and +10 % | 0.862 | 1.089 | 1.616 | us | 8 | extracted |
| Lock time from VDD | L at +10 % | 1.083 | 1.209 | 1.434 | us | 4 | extracted |
| Slicer-input eye, differential | PRBS7, 60 mV input | 535.1 | 644.9 | 792.4 | mV | 8 | extracted |
| vctrl ripple, peak to peak | over the PRBS7 | 22.15 | 25.02 | 27.62 | mV | 8 | extracted |
| vctrl ripple, peak to peak | PRBS7 and 31 ones | 51.92 | 61.59 | 71.65 | mV | 8 | extracted |
| vctrl distance to either rail | over the PRBS7 | 0.5305 | 0.7967 | 0.9555 | V | 8 | extracted |
| Bit errors over the PRBS7 | 60 mV input | 0 | 0 | 0 |  | 8 | extracted |
| Centering loop phase margin | worse tail step | 78.36 | 82.39 | 83.84 | deg | 8 | extracted front end, schematic OTA |
| Centre error from offsets | 40 mismatch samples at ss_cold | 0.3956 | - | 22.61 | MHz | 40 | extracted Gilbert cell, schematic OTA |
| Time to tracking, quiet input | ff, 85 C | 181 | - | 181 | ns | 1 | schematic |
| Coarse detector acquiring after a supply ramp | 200 ns and 20 us ramps, share of vdd | 0.9989 | 0.9993 | 0.9997 |  | 16 | schematic |

The blocks on their own at tt, limiter and Gilbert cell extracted:

| Parameter | Value | Run |
|---|---|---|
| Limiter small-signal gain at 2.25 GHz | 25.8 dB | limiter bench, within the `model` bench of the sign-off run |
| Limiter output at 34 mV over the output at 62 mV, 2.25 GHz | 0.84 to 0.93 over the corners | the limiter's own sign-off, `signoff run signoff/limiter.toml` |
| Detector slope at the typical lock point | -1.85 mV/MHz (chord from 2.0 to 2.1 GHz) | detector sweep, `make curves` |
| Detector output at 1.75 and 2.25 GHz | +340 and -326 mV | detector sweep, `make curves` |
| Detector zero with vctrl at the typical lock point | 2018.7 MHz | detector sweep, `make curves` |
| Tuning gain at lock | 1140 MHz/V | varactor sweep, `make curves` |
| Slicer delay at 80 mV | 0.23 ns | slicer bench, within the `model` bench |
| Input-referred noise at limiter A's and limiter B's inputs, near 2 GHz | 3.8 and 4.2 nV/rtHz | `.noise` of the network with both limiters, tank and source resistors, within the `model` bench |

## Typical curves

The control voltage from each rail at every corner, from the sign-off run above. The dashed line is the end of the preamble. Runs from VDD use the inductor 10 % high, the harder pairing for that rail.

![vctrl from 0 V and from VDD at every corner](plots/vctrl_corners.png)

The slicer-input eye over the PRBS7 at tt with the nominal inductor, and at the worst corner, ff_cold with the inductor 10 % high (sign-off run above):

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

On the transistors at tt, limiter and Gilbert cell extracted (`make chain-400`, revision 674a6a4):

| Figure | Limit at 200 Mb/s | L -10 % | L +10 % |
|---|---|---|---|
| Lock time from 0 V | at most 2 us | 1.116 us | 1.018 us |
| Bit errors over the PRBS7 | 0 | 0 | 0 |
| Slicer-input eye | at least 80 mV | 572.1 mV | 555.6 mV |
| vctrl ripple over the PRBS7 | at most 100 mV | 12.9 mV | 13.2 mV |
| vctrl ripple with the 31 ones | at most 100 mV | 31.2 mV | 31.7 mV |
| vctrl margin to either rail | at least 0.2 V | 0.772 V | 0.830 V |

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

Every 200 Mb/s row holds at 400 Mb/s in both. The ripple halves, since one-sided runs last half as long. The eye shrinks, by 12 to 13 % on the transistors and by about a quarter on the model, which reads low at 400 Mb/s as it does at ff_cold. The block that limits it is the discriminator with the external tank: its time constant Q/(pi fc), about 0.71 ns at tt (Q of 4.5 from the varactor sweep), leaves e^(-1.25/0.71), about 17 %, of a phase step unsettled at the bit centre, against 3 % at 200 Mb/s. The Gilbert cell's output pole (442 MHz, 0.36 ns) leaves 3 %, and the slicer's 0.23 ns delay only shifts the sampling point. A faster rate would need a lower tank Q, which costs detector slope.

## The model

A real-number model of the chain in SystemVerilog (`model/`, run in Icarus) carries the records too long for the transistors: the bit-error sweep, and the second data rate at every corner. It works in the phase domain, one module a block, and takes every block figure from the block benches at the corner it runs at (`model/README.md` has its equations and a table of its parameters with the bench that sets each). In the sign-off run above, at tt with the nominal inductor:

| Figure | Model | Transistors |
|---|---|---|
| Eye | 624.8 mV | 648.2 mV |
| Eye error, model against transistors | 3.6 % (limit 15 %) | |
| Lock time from 0 V | 1.325 us | 1.035 us |
| vctrl ripple over the PRBS7 | 24.2 mV | 25.0 mV |
| Bit errors at 30 mV with L at -15 % (from 0 V) and +15 % (from VDD) | 0 | not run |

The model's eye agrees within 5 % at every locked corner but ff_cold, where it reads about a quarter low, and its lock is up to a third late. The late lock comes from the first microsecond after the supply ramp, where the bias is still settling, which the model leaves out. The low eye at ff_cold is not explained yet. Both err on the safe side.

## Start-up

The supply may ramp in 200 ns to 20 us, with the bias current present or rising with the supply. A start-up hold keeps the coarse detector acquiring until its comparators have headroom, and it comes up acquiring at every corner after both ramps (at least 0.999 of vdd on its acquire output). From a discharged filter capacitor the loop locks within 1.616 us (ss_cold, L +10 %), and from VDD within 1.434 us (ss_hot). Data sent before lock may be wrong, which is why the packet starts with 2 us of 1010.

## Runs of one tone

While it tracks, a run of one tone drives the OTA at its tracking slew for as long as it lasts. daufsk tolerates runs of up to 32 equal bits of either tone (160 ns at 200 Mb/s), which covers a PRBS31 payload, with vctrl within 82 to 89 mV peak to peak and no bit errors at ff_cold, the worst corner (`make run-length`, revision 74d9d49, extracted). Runs of 56 bits still gave no errors but moved vctrl by 124 to 131 mV. Longer runs need a line code.

## Crossed corners

The locked corners pair slow transistors with high R and C and fast ones with low R and C, and reach 85 C only when slow. Every block bench was run at eight crossings of the ranges and the whole chain at the two hardest (`make crossings` and the chain at ff, 1.62 V, 85 C and at ss, 1.62 V, 85 C, both with low R and C, on revision 74d9d49, extracted). Every chain row held there. The least margin is the lock at ff, 1.62 V, 85 C with the inductor 10 % low: 1.934 us against 2 us (1.764 us with a 5 ps gear step), with an eye of 230 mV. Two own budgets fall short at the hot low-R crossings and are listed as open: the limiter gives 0.64 of its full output at 34 mV, and the varactor's tuning gain is 566 MHz/V against 600 MHz/V.

## Mismatch

The centre error from the Gilbert cell's and the OTA's offsets was run on 40 fixed-seed mismatch samples at ss_cold (`offset` bench, the extracted Gilbert cell and the schematic OTA, in the sign-off run above). The worst sample is 22.6 MHz against 50 MHz. There is no trim.

## Layout

The limiters and the Gilbert cell are drawn in Magic from the kit's device generators, with common-centroid input pairs, and are clean in the kit's KLayout deck and Magic's rules and match their schematics. The limiter is 3216 um2 and the Gilbert cell 2537 um2. The bias, discriminator, OTA and slicer are not drawn yet.

![limiter layout](plots/layout_limiter.png)

![Gilbert cell layout](plots/layout_gilbert.png)

## Application notes

The input common mode (vcm1) is set by a half-supply divider of about 45 kohm. Large coupling capacitors on inp and inn charge through it, and with the 20 pF of the verification benches V1's DC level settles with a time constant of about 2.4 us. Only V1's DC level moves, since limiter A is MIM-coupled, and no figure above depends on it.

vctrl is the filter capacitor itself. A probe of more than a few pF slows the lock, and any leakage to a rail pulls the centre.
