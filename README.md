# daufsk

daufsk is a self-centering non-coherent FSK demodulator for SKY130 at 1.8 V. It takes a two-tone IF at 1.75 and 2.25 GHz and delivers 200 Mb/s CMOS data. The input V1 drives a C1-L-C2 network whose output V2 leads or lags V1 by about 50 degrees depending on the tone. Two limiters square V1 and V2 and a Gilbert cell multiplies them, so the detector output is positive for one tone and negative for the other. A continuous-time slicer turns it into data.

The centre of the network, 1/sqrt(L(C1+C2)), drifts with process, temperature and the inductor. We close a loop around it: an RF-CF network averages the detector, a five-transistor OTA pumps the average into a 20 pF filter capacitor, and the capacitor voltage (vctrl) sets the varactor C2. The loop settles where the two tones sit symmetrically about 90 degrees, which with the bench tank is their RMS frequency, 2.016 GHz. The OTA tail has two steps, 24 uA while the detector's average is far from zero and 6 uA once it has stayed near zero for 200 ns, so the loop locks fast and then rides through long runs of one tone with little ripple. A start-up hold keeps the coarse detector acquiring until its comparators have headroom, so the loop comes up acquiring from any supply ramp. Two CMOS inputs set the mode: en at 0 powers daufsk down with the centre kept on the filter capacitor, and hold at 1 freezes the centering while the chain runs on.

```
 inp/inn ──┬──────────────────────► limiter A ──► lo ──┐
   (V1)    │                                           ├─► gilbert ──► det ──┬─► slicer ──► dout
           C1   lp/ln (V2, 0 V DC)       MIM coupling   │                     │
           └──┬───────────────────────► limiter B ──► rf ──┘                   RF-CF
              │                                                               │
        bench L (Q=5)   C2 gate on V2, well on vctrl ◄── filter C ◄── OTA ◄───┘
```

## Results

The limiters and the Gilbert cell are drawn in Magic, and every chain, offset and loop run simulates their capacitance-only extraction. The bias, discriminator, OTA and slicer are still schematics with estimated wire loads. Every figure below comes from the sign-off run `signoff run signoff/daufsk.toml` that `.ci/run` made at revision 51c2f3b in a clean clone, unless its row says otherwise. The chain, offset and loop transients run the trapezoidal rule at a 20 ps step (the note on the chain's step compares it with gear at 5 and 10 ps). Each chain run starts from a 200 ns supply ramp with no initial condition inside daufsk, with en at 1 and hold at 0 from a kit tie cell. Each row is run at tt, ss_cold, ss_hot and ff_cold, with L at -10 % and +10 % from 0 V and with L at +10 % from VDD, and the worst case is shown.

The headline case of the specification holds: with the tank inductor 10 % off either way, at 1.62 V, on the extracted limiter and Gilbert cell, the chain gives zero bit errors over the PRBS7 at ss_cold and at ss_hot.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Bit errors, typical corner, nominal L | 0 | 0 | tt |
| Supply current, typical corner | at most 18 mA | 9.41 mA | tt |
| Lock time from 0 V | at most 2 us | 1.222 us | ss_cold, L -10 % |
| Lock time from VDD, L +10 % | at most 2 us | 1.226 us | ss_hot |
| Bit errors over the PRBS7 after lock, from either rail | 0 | 0 | every run |
| Slicer-input eye height, from either rail | at least 80 mV | 509.5 mV | ff_cold, L +10 % |
| Control ripple after lock, from either rail | at most 100 mV | 35.0 mV | ff_cold, L +10 % |
| Control margin to either rail, from 0 V | at least 0.2 V | 0.532 V | ss_cold, L -10 % |
| Control margin to either rail, from VDD | at least 0.2 V | 0.672 V | ss_cold, L +10 % |
| Loop phase margin | at least 45 degrees | 71.3 degrees | ss_cold, L +10 % |
| Centre error, 40 mismatch samples | at most 50 MHz | 25.4 MHz | ss_cold, sample 18 |
| Model eye height against the transistors | at most 15 % | 2.2 % | tt, model 626.3 mV, transistors 613.1 mV |
| Model bit errors at 30 mV, L off by 15 % (stretch) | 0 | 0 | tt, L -15 % from 0 V and +15 % from VDD, model |

Our own rows, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Control peak to peak over the PRBS7 and 31 ones after it, from either rail | at most 100 mV | 77.0 mV | ff_cold, L +10 % |
| Bit errors over the PRBS7 and 31 ones after it, from either rail | 0 | 0 | every run |
| Coarse detector acquiring after a 200 ns or 20 us supply ramp, share of vdd | at least 0.9 | 0.9989 | every corner, bias steady or rising |
| Time to tracking with a quiet input, ff at 85 C | at most 400 ns | 182 ns | ff_cold at 85 C |
| Lock time from 0 V, typical corner, nominal L | at most 2 us | 0.848 us | tt |
| Loop phase margin, typical corner, nominal L | at least 45 degrees | 79.8 degrees | tt |
| Model eye height, typical corner, nominal L | at least 80 mV | 626.3 mV | tt, model |
| Model control peak to peak over the PRBS7 and 31 ones, typical corner | at most 100 mV | 61.6 mV | tt, model |
| Lock time with margin, from 0 V and from VDD | at most 1.5 us | 1.222 and 1.226 us | ss_cold L -10 %, ss_hot |
| Lock time at ff, 1.62 V, 85 C, low R and C, L -10 % from 0 V | at most 1.6 us | 1.163 us | ff_cold at 1.62 V and 85 C |
| Detector average at the end of the preamble, from 0 V and from VDD | within 7.5 mV | -4.83 and -4.58 mV | tt L +10 %, ff_cold |
| The same at ff, 1.62 V, 85 C, low R and C, L -10 % | within 7.5 mV | 6.80 mV | ff_cold at 1.62 V and 85 C |

The start-up, time-to-tracking and phase-margin rows simulate the OTA as a schematic (the loop bench takes the front end from the extraction). The model rows come from the real-number model, whose parameters the same run takes from the block benches at tt. The rows of power-down, hold and the warm start are in the section on the modes below. Against the sign-off run of revision 783db07, the OTA's input pair changed from W=20 L=4 to W=80 L=4, near weak inversion, with the RF-CF dividers halved to 7.5 and 22.5 kohm for its gates (`doc/notes/ota-acquisition-slew.md`). The worst lock from 0 V fell from 1.623 to 1.222 us and from VDD from 1.464 to 1.226 us. The larger loop gain costs 7.4 mV of ripple (27.6 to 35.0 mV), 5.6 mV with the 31 ones, 5 degrees of phase margin at ss_cold (76.4 to 71.3), and 25 mV of eye at ff_cold, where the dividers load the Gilbert cell with 60 uA more.

The planted faults each fail their row in the same run: an open OTA mirror leaves the OTA sourcing where it should sink (-14.5 uA against at least 18 uA at ss_hot on the hold_leak bench), RF-CF capacitors drawn ten times too large read 43.1 degrees of phase margin against at least 45, the OTA's tracking tail drawn at the boost device's width gives the model 183.4 mV of vctrl over the 31 ones, and the switch's gate taken from hold without its inversion lets the OTA drive 25 uA into vctrl with hold at 1.

The drawn blocks are signed off on their own by `signoff run signoff/limiter.toml` and `signoff run signoff/gilbert.toml`, which `make check` runs first, on the same extraction at the four corners. Both are clean in the kit's KLayout deck and in Magic's full rules and match their schematics in LVS. A swapped pair of fingers in the Gilbert cell's common-centroid row, planted as a fault, fails LVS.

| Block | Area | Own row | Limit | Worst |
|---|---|---|---|---|
| limiter | 3216 um2 | output at 34 mV over output at 62 mV, 2.25 GHz | at least 0.82 | 0.841 at ss_hot |
| limiter | | lag of the output at 34 mV behind the output at 62 mV | at most 4.5 degrees | 4.16 degrees at ff_cold |
| gilbert | 2537 um2 | averaged output with lo and rf 90 degrees apart, 2.016 GHz | within 4 mV | 0.64 mV at ss_cold |

What is still open is listed in `signoff/pending`. Three budgets of our own are each out of reach after three recorded attempts: the limiter's limiting, and at the hot low-R crossings the limiter again and the varactor's tuning gain. Three aims of ours join them. The acquiring loop slews at its full current only while the detector average exceeds about 150 mV, not all the way in to the near window, after four recorded attempts at a steered boost. At the hot fast crossings from VDD the detector's residual average is -11.8 to -14.0 mV against 7.5 mV, from the OTA's systematic offset, and the lock at ff, 1.62 V, 85 C with low R and C takes 1.728 us against 1.6 us. `make crossings-chain` on revision 98f147e ran the chain at all twelve crossings, L at -10 % from 0 V and +10 % from VDD: every run locked within 2 us with no bit errors, and every row of the specification held (`doc/notes/crossed-corners.md`).

The control voltage of every corner run from 0 V and from VDD through lock (the dashed line is the end of the preamble), and the slicer-input eye at tt with the nominal tank over the PRBS7, both from the sign-off run at revision 674a6a4, before the modes and before the OTA's input pair was widened, drawn by `tcl/datasheet_plots.tcl` as `make plots` does. The wider pair took up to 0.4 us off the lock and about 5 % off the eye, so these show the older, slower approach. They were not redrawn, because `make plots` needs gnuplot and every run of `make curves` and `make ber`, which were not repeated:

![vctrl from 0 V and from VDD at every corner](doc/plots/vctrl_corners.png)

![slicer-input eye at tt](doc/plots/eye_tt_lerr_0.png)

The drawn limiter (three stages left to right, input MIMs and bias resistors on the left) and Gilbert cell (coupling and load MIMs around the two cells' common-centroid rows), drawn from `build/layout` by `layout/picture.py`:

![limiter layout](doc/plots/layout_limiter.png)

![Gilbert cell layout](doc/plots/layout_gilbert.png)

## Datasheet and model

`doc/datasheet.md` is the datasheet: pins, operating conditions, the electrical characteristics over the locked corners, the main curves, the sensitivity, the second data rate, crossed corners, mismatch and the layouts.

`model/` holds a real-number model of the chain in SystemVerilog for Icarus, one module a block, in the phase domain. Its parameters come from the block benches at the same corner (`tcl/model_params.tcl`), and `model/README.md` gives its equations, a table of every parameter with the bench that sets it, and how it compares with the transistors at each corner. `make model-test`, part of `make test`, runs its self-checks: no unknown output after the reset of the stimulus and no wrong bit at tt, a dead loop that does not lock, a tone held for 24 bits that moves vctrl by the tracking slew, and centres far outside the varactor's range that park vctrl at each rail. Three more cases check the modes: a power-down keeps vctrl within what the leakage allows with dout low, hold at 1 keeps vctrl through 1000 ones with no bit errors, and a warm start from 50 mV off the lock point locks within 1 us of en. The model takes the leakage and the tails' return after en from the powerdown and hold_leak benches at the same corner. On the model at tt with noise sized from `.noise`, `make ber` counted no errors in 100000 bits at any source level from 17 mV up, 1.8e-3 at 15 mV and one half at 10 mV, where the loop does not lock. At 400 Mb/s every 200 Mb/s row holds, on the transistors at every locked corner with L at -10 % from 0 V and +10 % from VDD (`make chain-400` on revision 98f147e: lock within 1.22 us, no bit errors, least eye 417 mV at ff_cold) and on the model at every corner; the eye shrinks by 10 to 18 % on the transistors, most at ff_cold, and the discriminator's time constant (about 0.71 ns) is what limits it. At 30 mV with L at -15 % from 0 V and +15 % from VDD the transistors lock at every locked corner within 1.32 us with no bit errors and an eye of at least 434 mV (`make stretch-chain` on 98f147e), beside the model's stretch row.

## Modes

en at 0 stops every current but the 50 uA into ibias, which keeps the master diode on and nbias charged, so the tails come back within tens of ns. The limiter and Gilbert pairs are turned off at their gates: vcmi and vbl go to vss, and the limiters' cascode gates, which now have a port of their own (vcas), go to vss as well, because the limiter's stages 2 and 3 are DC-coupled and would stay on. The OTA, comparator, start-up, slicer and pfet reference tails have series switches, the RF-CF dividers are opened at the bottom and the vcm1 divider at both ends. Every CMOS gate inside keeps a defined level, the coarse detector's start-up hold keeps the timer acquiring, and dout is low.

The OTA reaches the filter capacitor through a transmission gate of standard-threshold devices at L=0.5, which opens when en is 0 or hold is 1. No low-threshold device touches vctrl, so the centre is kept through a power-down and through a packet with hold at 1. When en rises, the tails return, the start-up hold stays on for 85 to 170 ns more through an RC on en, so that the timer counts its 200 ns only once the detector carries signal, and the loop tracks from where it stopped. A packet after a power-down of up to 1 ms therefore needs a preamble of 1 us instead of 2 us.

| Mode figure | Limit | Worst | Where |
|---|---|---|---|
| Supply current with en at 0, bias current left out | at most 1 uA | 0.035 uA | ss_hot |
| The same at ff, 1.98 V, 85 C | at most 10 uA | 0.58 uA | ff_cold at 85 C |
| dout with en at 0 | below 0.1 V | 12 uV | every corner |
| Leakage into vctrl, en at 0 | at most 1 nA | 0.0024 nA | ss_hot |
| Leakage into vctrl, hold at 1, detector at a full tone | at most 1 nA | 0.0020 nA | ff_cold at 85 C |
| Step on vctrl when en falls | at most 5 mV | 0.13 mV | ff_cold |
| Step on vctrl when hold rises | at most 5 mV | 0.16 mV | ff_cold |
| Lock after en rises, vctrl 50 mV above the lock point, L +10 % | at most 1 us | 0.443 us | tt |
| Bit errors over the PRBS7 after that warm start | 0 | 0 | tt |
| Model bit errors over a PRBS7, 1000 ones and a PRBS7 with hold at 1 | 0 | 0 | tt, model |
| OTA current through the closed switch while acquiring, vctrl at 1.0 V | at least 18 uA | 21.8 uA | ss_cold, sourcing |

The rows come from the same sign-off run at revision 51c2f3b: the powerdown bench on the whole chain (limiter and Gilbert cell extracted), the hold_leak bench on the OTA's schematic at every corner, the wake bench at tt and the model. `make wake` on revision 51c2f3b ran every locked corner with L at -10 % and +10 % and vctrl 50 mV either side of the lock point: all 16 runs locked within 1 us of en, the slowest at ss_hot from above with L at +10 % in 0.653 us (0.904 us on revision 691733c, before the OTA's pair was widened), with no bit errors (the note on the warm start). The lock-point table that sets those starts (`tests/cases/chain_lock_points.csv`) is from the older OTA and lies within 3.4 mV of the new lock points.

The leakage figures sit at the simulator's gmin floor, and the varactor's n-well to substrate diode is in neither the extraction nor the library that the sign-off loads. The kit's card for that diode makes its share negligible, which the datasheet gives as an estimate. At the 1 nA limit the filter capacitor moves 50 mV in 1 ms, from which a warm start still locks within the 1 us preamble, so the datasheet specifies a power-down of up to 1 ms before the short preamble.

## Condition of use: runs of one tone

With hold at 0, daufsk tolerates runs of up to 32 equal bits of either tone (160 ns at 200 Mb/s), which covers a PRBS31 payload. Longer runs of one tone need a line code or hold at 1. `make run-length` measured this at ff_cold, the corner with the fastest tracking slew and the lowest leave threshold, with L at -10 % and +10 %, on revision 51c2f3b with the limiter and the Gilbert cell extracted: a PRBS7, a 32-bit run and the PRBS7 after it kept vctrl within 88.5 to 97.6 mV with no bit errors (82 to 89 mV on 74d9d49, before the OTA's pair was widened), and runs of 56 bits still gave no errors but 129 to 139 mV. The note on the longest run of one tone has the table.

With hold at 1 after the preamble the OTA no longer reaches vctrl, so runs of one tone do not move the centre, and what bounds a packet is the leakage into vctrl: at the 1 nA limit, 1 ms of packet moves vctrl by 50 mV, some 30 to 45 MHz of centre. A PRBS7, 1000 ones and a PRBS7 gave no bit errors with hold at 1 on the transistors at tt (`make hold-chain`, vctrl moved 0.17 mV over the 1000 ones) and on the model at every locked corner (`make hold-run`).

## Running it

The simulator, Magic, Netgen, KLayout, the SKY130 kit under `PDK_ROOT` and the `signoff` command must be installed; `tclsh` with tcltest runs the measurements' tests, and Icarus Verilog (`iverilog`, `vvp`) runs the model. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

    make chain    # the whole chain at typical with the nominal tank
    make check    # the Tcl tests, the layouts, then the sign-off of the limiter, the Gilbert cell and the chain

A clean clone of revision 51c2f3b beside the project, with an empty HOME and nothing else running on the 8-core machine, passed `.ci/run` in 16.8 minutes and 88.7 CPU-minutes (1008 s wall, 5277 s user and 46 s system from `/usr/bin/time`), within the specification's 30 minutes and our own aim of 150 CPU-minutes. A clean clone of a0c487f, which changes only documents, comments, a fault's context and a Makefile macro, passed in 16.2 minutes and 86.6 CPU-minutes (971 s wall, 5154 s user, 45 s system) with every figure the same. That is one chain run more than before (the lock and residual rows at ff, 1.62 V, 85 C), and the model's OTA sub-deck now takes its tables every 50 mV. Clean clones of revisions 783db07 and 683c76d took 22.9 and 22.9 minutes and 125.4 and 120.7 CPU-minutes. The modes added the powerdown and hold_leak benches at five corners (about 10 s of CPU a run), one warm start at tt, a hold run on the model and a planted fault on the hold logic, and the note on CI with the modes has the details. The chain, offset and loop transients run the trapezoidal rule at a 20 ps step, and a chain run alone at tt, with the limiter and the Gilbert cell extracted, takes about 5.6 minutes of CPU (the note on the chain's step).

`make wake` runs the warm start at every locked corner with L at -10 % and +10 % and vctrl 50 mV either side of the lock point, `make hold-chain` the transistors with hold at 1 through a PRBS7, 1000 ones and a PRBS7 at tt (8.3 us of transient, which stays out of CI), and `make hold-run` the same packet on the model at every locked corner.

`make layout` draws both blocks into `build/layout` and extracts them for simulation. `make plots` needs gnuplot (Debian's gnuplot-nox) and redraws the pictures here and in the datasheet from the last sign-off run, `make curves` and `make ber`. `make model` runs the model's own bench at tt (the model against a transistor chain), `make model-params` regenerates the model's test parameters, `make ber` sweeps bit errors against input level on the model, `make model-rate` runs the model at 400 Mb/s at every corner, `make chain-400` the transistors at 400 Mb/s at every locked corner (L at -10 % from 0 V and +10 % from VDD), `make stretch-chain` the transistors at 30 mV with L at -15 % from 0 V and +15 % from VDD at every locked corner, and `make curves` the datasheet's block curves. Block benches run with `make limiter`, `make varactor`, `make ota-range`, `make gilbert`, `make slicer` and `make bias`; `make crossings` runs them at the crossed corners and `make crossings-chain` the chain at every crossing with L at -10 % from 0 V and +10 % from VDD, `make varactor-nqs` gives the varactor's lock points with the channel's non-quasi-static delay switched on as an estimate, and `make run-length` sweeps long runs of one tone. What they showed is kept in `doc/notes/`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: bias, discriminator, limiter, gilbert, ota, slicer, and the top level daufsk |
| `layout/` | the Magic scripts that draw the limiter and the Gilbert cell from the kit's generators, the extraction script and the layout picture script |
| `benches/` | ngspice decks, the chain's, the hold run's and the run-length sweep's Tcl post scripts, the Tcl command benches (loop, wake, and the model's: model, model_params, model_run, model_ber) with their sub-decks, the NQS estimate and the crossed corners |
| `model/` | the real-number model, its testbenches and its make targets |
| `tcl/` | the stimulus writer, the waveform reader, the measurements, the lock-point table's generator, the model's parameters and runner, and the datasheet's table and plots |
| `tests/` | tcltest files; `tests/cases/` holds their inputs and the generated FSK source |
| `signoff/` | the sign-off configurations (the chain, and the limiter and Gilbert cell as drawn), the locked limits and the pending list |
| `doc/` | the datasheet, the design review and the notes on each design failure |

## Top-level ports

| Port | Use |
|---|---|
| vdd, vss | 1.62 to 1.98 V supply, ground |
| inp, inn | IF input (V1), biased inside to vcm1; drive it through a coupling capacitor |
| lp, ln | V2; the tank inductor goes between them |
| ibias | 50 uA into the master nfet diode |
| en | CMOS, 1 runs, 0 powers down with vctrl kept on the filter capacitor |
| hold | CMOS, 1 freezes the centering; the rest runs and dout stays valid |
| vctrl | filter capacitor, brought out for observation and the bench's start condition |
| dout | CMOS data, low in power-down |
