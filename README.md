# daufsk

daufsk is a self-centering non-coherent FSK demodulator for SKY130 at 1.8 V. It takes a two-tone IF at 1.75 and 2.25 GHz and delivers 200 Mb/s CMOS data. The input V1 drives a C1-L-C2 network whose output V2 leads or lags V1 by about 50 degrees depending on the tone. Two limiters square V1 and V2 and a Gilbert cell multiplies them, so the detector output is positive for one tone and negative for the other. A continuous-time slicer turns it into data.

The centre of the network, 1/sqrt(L(C1+C2)), drifts with process, temperature and the inductor. We close a loop around it: an RF-CF network averages the detector, a five-transistor OTA pumps the average into a 20 pF filter capacitor, and the capacitor voltage (vctrl) sets the varactor C2. The loop settles where the two tones sit symmetrically about 90 degrees, which with the bench tank is their RMS frequency, 2.016 GHz. The OTA tail has two steps, 24 uA while the detector's average is far from zero and 6 uA once it has stayed near zero for 200 ns, so the loop locks fast and then rides through long runs of one tone with little ripple. A start-up hold keeps the coarse detector acquiring until its comparators have headroom, so the loop comes up acquiring after a 200 ns or 20 us supply ramp with the detector 100 mV off zero during the ramp. Two CMOS inputs set the mode: en at 0 powers daufsk down with the centre kept on the filter capacitor, and hold at 1 freezes the centering while the chain runs on.

```
 inp/inn ──┬──────────────────────► limiter A ──► lo ──┐
   (V1)    │                                           ├─► gilbert ──► det ──┬─► slicer ──► dout
           C1   lp/ln (V2, 0 V DC)       MIM coupling   │                     │
           └──┬───────────────────────► limiter B ──► rf ──┘                   RF-CF
              │                                                               │
        bench L (Q=5)   C2 gate on V2, well on vctrl ◄── filter C ◄── OTA ◄───┘
```

## Results

Every block is drawn in Magic, and every chain, offset, loop, start-up, power-down, hold and wake run simulates the capacitance-only extraction of all six leaf blocks: limiter, Gilbert cell, discriminator, OTA, slicer and bias. Every figure below comes from the extracted layout, in the sign-off run `signoff run signoff/daufsk.toml` that `.ci/run` made at revision c20d88c in a clean clone, unless its row says otherwise. The chain, offset and loop transients run the trapezoidal rule at a 20 ps step (the note on the chain's step compares it with gear at 5 and 10 ps). Each chain run starts from a 200 ns supply ramp with no initial condition inside daufsk, with en at 1 and hold at 0 from a kit tie cell. Each row is run at tt, ss_cold, ss_hot and ff_cold, with L at -10 % and +10 % from 0 V and with L at +10 % from VDD, and the worst case is shown.

The headline case of the specification holds: with the tank inductor 10 % off either way, at 1.62 V, on the six extracted blocks, the chain gives zero bit errors over the PRBS7 at ss_cold and at ss_hot.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Bit errors, typical corner, nominal L | 0 | 0 | tt |
| Supply current, typical corner | at most 18 mA | 9.42 mA | tt |
| Lock time from 0 V | at most 2 us | 1.451 us | ss_cold, L -10 % |
| Lock time from VDD, L +10 % | at most 2 us | 1.210 us | ss_hot |
| Bit errors over the PRBS7 after lock, from either rail | 0 | 0 | every run |
| Slicer-input eye height, from either rail | at least 80 mV | 555.6 mV | ff_cold, L +10 % |
| Control ripple after lock, from either rail | at most 100 mV | 35.5 mV | ff_cold, L +10 % |
| Control margin to either rail, from 0 V | at least 0.2 V | 0.537 V | ss_cold, L -10 % |
| Control margin to either rail, from VDD | at least 0.2 V | 0.671 V | ss_hot, L +10 % |
| Loop phase margin | at least 45 degrees | 66.0 degrees | ss_cold, L -10 % |
| Centre error, 40 mismatch samples | at most 50 MHz | 31.5 MHz | ss_cold, sample 29 |
| Model eye height against the transistors | at most 15 % | 4.6 % | tt |
| Model bit errors at 30 mV, L off by 15 % (stretch) | 0 | 0 | tt, L -15 % from 0 V and +15 % from VDD, model |

Our own rows, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Control peak to peak over the PRBS7 and 31 ones after it, from either rail | at most 100 mV | 76.3 mV | ff_cold, L +10 % |
| Bit errors over the PRBS7 and 31 ones after it, from either rail | 0 | 0 | every run |
| Coarse detector acquiring after a 200 ns or 20 us supply ramp with the detector 100 mV off zero during the ramp, share of vdd | at least 0.9 | 0.9932 | every corner, bias steady or rising |
| Time to tracking, ff at 85 C, from the release of the start-up hold, OTA with an ideal quiet detector | at most 400 ns | 171 ns | ff_cold at 85 C, ota_range bench |
| Lock time from 0 V, typical corner, nominal L | at most 2 us | 0.847 us | tt |
| Loop phase margin, typical corner, nominal L | at least 45 degrees | 78.6 degrees | tt |
| Model eye height, typical corner, nominal L | at least 80 mV | 697.3 mV | tt, model |
| Model control peak to peak over the PRBS7 and 31 ones, typical corner | at most 100 mV | 62.4 mV | tt, model |
| Lock time with margin, from 0 V and from VDD | at most 1.5 us | 1.451 and 1.210 us | ss_cold L -10 %, ss_hot |
| Lock time at ff, 1.62 V, 85 C, low R and C, L -10 % from 0 V | at most 1.6 us | 1.102 us | ff_cold at 1.62 V and 85 C |
| Detector average at the end of the preamble, from 0 V and from VDD | within 7.5 mV | -5.05 and -4.55 mV | ss_hot L +10 %, tt |
| The same at ff, 1.62 V, 85 C, low R and C, L -10 % | within 7.5 mV | 4.71 mV | ff_cold at 1.62 V and 85 C |

The model rows come from the real-number model, whose parameters the same run takes from the block benches at tt on the extracted blocks. The rows of power-down, hold and the warm start are in the section on the modes below. Against the sign-off run of revision 51c2f3b, where the discriminator, OTA, slicer and bias were schematics with estimated wire loads, the drawn blocks cost 0.23 us of the worst lock from 0 V (1.222 to 1.451 us at ss_cold, L -10 %, against our own 1.5 us), 5.3 degrees of phase margin at ss_cold (71.3 to 66.0), 6 MHz of centre error (25.4 to 31.5 MHz) and 2.4 points of model agreement (2.2 to 4.6 %). The OTA's wiring slows its coarse detector, whose hand-back to tracking comes 72 to 130 ns later (`doc/notes/ota-layout-wire-load.md`). The lock from VDD is 16 ns faster and the least eye 46 mV larger (509.5 to 555.6 mV at ff_cold). The design review's rows N1 to N8 list what drawing the four blocks found.

The planted faults each fail their row in the same run. Each edits the OTA's schematic and its layout script alike and is rebuilt with `make layout`: an open OTA mirror leaves the OTA sourcing where it should sink (-15.1 uA against at least 18 uA at ss_hot on the hold_leak bench), the OTA's tracking tail drawn at the boost device's width gives the model 188.5 mV of vctrl over the 31 ones, and the switch's gate taken from hold without its inversion lets the OTA drive 25 uA into vctrl with hold at 1. RF-CF capacitors typed ten times too large cannot be drawn, since the kit's MIM generator stops at 30 um, so that slip stands in the schematic alone and the OTA's LVS catches it (`doc/notes/faults-drawn-ota.md`).

The drawn blocks are signed off on their own by `signoff run signoff/BLOCK.toml` for each of the six, which `make check` runs first, on the same extraction at the four locked corners. Each is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS and meets its own row. A swapped pair of fingers in the Gilbert cell's common-centroid row and a crossed gate in the OTA's common-centroid input pair, planted as faults, fail LVS. The extraction takes each MIM's own top-plate coupling off the capacitor across it (`doc/notes/layout-mim-coupling.md`) and gives merged transistors the mismatch of their whole area (`doc/notes/layout-merged-mismatch.md`). Each layout note under `doc/notes/` has a table of the block's current paths against the standard-cell technology LEF's average-current figures. The figures are from the same clean-clone run at c20d88c.

| Block | Size | Area | Own row | Limit | Worst |
|---|---|---|---|---|---|
| limiter | 69.61 x 46.20 um | 3216 um2 | output at 34 mV over output at 62 mV, 2.25 GHz | at least 0.82 | 0.839 at ss_hot |
| limiter | | | lag of the output at 34 mV behind the output at 62 mV | at most 4.5 degrees | 4.11 degrees at ff_cold |
| gilbert | 53.97 x 52.16 um | 2815 um2 | averaged output with lo and rf 90 degrees apart, 2.016 GHz | within 4 mV | -0.63 mV at ss_hot |
| discriminator | 114.36 x 34.90 um | 3991 um2 | tank centre at vctrl = 0, L at +10 % | at least 2016 MHz | 2027.7 MHz at ss_cold |
| ota | 245.0 x 212.1 um | 51955 um2 | RF-CF divider ratio | 0.721 to 0.742 | 0.7364 at ss_hot |
| slicer | 31.5 x 52.8 um | 1663 um2 | delay at 80 mV, the later edge | at most 0.5 ns | 0.474 ns at ss_hot |
| bias | 66.4 x 65.0 um | 4316 um2 | supply current with 50 uA into ibias | 0.15 to 0.25 mA | 0.190 mA at ss_cold |

The six blocks take 67956 um2, three quarters of it the OTA, whose rows of small devices need routing channels and whose 19 pF filter capacitor is twelve 28 um MIMs. The macro that places the blocks is not drawn yet.

What is still open is listed in `signoff/pending`. The crossings, the stretch chain and the chain at 400 Mb/s were not run again on the drawn blocks, so the figures of this paragraph and of the model section are from the schematic front end of revision 98f147e. Three budgets of our own are each out of reach after three recorded attempts: the limiter's limiting, and at the hot low-R crossings the limiter again and the varactor's tuning gain. Three aims of ours join them. The acquiring loop slews at its full current only while the detector average exceeds about 150 mV, not all the way in to the near window, after four recorded attempts at a steered boost. At the hot fast crossings from VDD the detector's residual average is -11.8 to -14.0 mV against 7.5 mV, from the OTA's systematic offset, and the lock at ff, 1.62 V, 85 C with low R and C takes 1.728 us against 1.6 us. `make crossings-chain` on revision 98f147e ran the chain at all twelve crossings, L at -10 % from 0 V and +10 % from VDD: every run locked within 2 us with no bit errors, and every row of the specification held (`doc/notes/crossed-corners.md`).

The control voltage of every corner run from 0 V and from VDD through lock (the dashed line is the end of the preamble), and the slicer-input eye at tt with the nominal tank over the PRBS7, both from the sign-off run at revision 674a6a4, before the modes and before the OTA's input pair was widened, drawn by `tcl/datasheet_plots.tcl` as `make plots` does. The wider pair took up to 0.4 us off the lock and about 5 % off the eye, so these show the older, slower approach. They were not redrawn, because `make plots` needs gnuplot and every run of `make curves` and `make ber`, which were not repeated:

![vctrl from 0 V and from VDD at every corner](doc/plots/vctrl_corners.png)

![slicer-input eye at tt](doc/plots/eye_tt_lerr_0.png)

The six drawn blocks, from `build/layout` by `layout/picture.py`: the limiter (three stages left to right, input MIMs and bias resistors on the left), the Gilbert cell (interdigitated tails, common-centroid rows, the loads' quad above them and the coupling and load MIMs at the sides), the discriminator (C1 at each end, the varactor quad in the middle), the OTA (filter and averaging MIMs on the left, the bus, then its rows), the slicer and the bias block:

![limiter layout](doc/plots/layout_limiter.png)

![Gilbert cell layout](doc/plots/layout_gilbert.png)

![discriminator layout](doc/plots/layout_discriminator.png)

![OTA layout](doc/plots/layout_ota.png)

![slicer layout](doc/plots/layout_slicer.png)

![bias layout](doc/plots/layout_bias.png)

## Datasheet and model

`doc/datasheet.md` is the datasheet: pins, operating conditions, the electrical characteristics over the locked corners, the main curves, the sensitivity, the second data rate, crossed corners, mismatch and the layouts.

`model/` holds a real-number model of the chain in SystemVerilog for Icarus, one module a block, in the phase domain. Its parameters come from the block benches at the same corner (`tcl/model_params.tcl`), and `model/README.md` gives its equations, a table of every parameter with the bench that sets it, and how it compares with the transistors at each corner. `make model-test`, part of `make test`, runs its self-checks: no unknown output after the reset of the stimulus and no wrong bit at tt, a dead loop that does not lock, a tone held for 24 bits that moves vctrl by the tracking slew, and centres far outside the varactor's range that park vctrl at each rail. Three more cases check the modes: a power-down keeps vctrl within what the leakage allows with dout low, hold at 1 keeps vctrl through 1000 ones with no bit errors, and a warm start from 50 mV off the lock point locks within 1 us of en. The model takes the leakage and the tails' return after en from the powerdown and hold_leak benches at the same corner. On the model at tt with noise sized from `.noise`, `make ber` counted no errors in 100000 bits at any source level from 17 mV up, 1.8e-3 at 15 mV and one half at 10 mV, where the loop does not lock. At 400 Mb/s every 200 Mb/s row holds, on the transistors at every locked corner with L at -10 % from 0 V and +10 % from VDD (`make chain-400` on revision 98f147e: lock within 1.22 us, no bit errors, least eye 417 mV at ff_cold) and on the model at every corner; the eye shrinks by 10 to 18 % on the transistors, most at ff_cold, and the discriminator's time constant (about 0.71 ns) is what limits it. At 30 mV with L at -15 % from 0 V and +15 % from VDD the transistors lock at every locked corner within 1.32 us with no bit errors and an eye of at least 434 mV (`make stretch-chain` on 98f147e), beside the model's stretch row.

## Modes

en at 0 stops every current but the 50 uA into ibias, which keeps the master diode on and nbias charged, so the tails come back within tens of ns. The limiter and Gilbert pairs are turned off at their gates: vcmi and vbl go to vss, and the limiters' cascode gates, which now have a port of their own (vcas), go to vss as well, because the limiter's stages 2 and 3 are DC-coupled and would stay on. The OTA, comparator, start-up, slicer and pfet reference tails have series switches, the RF-CF dividers are opened at the bottom and the vcm1 divider at both ends. The OTA's output is held at vdd behind its open switch, so it cannot drift beside vctrl. Every CMOS gate inside keeps a defined level, the coarse detector's start-up hold keeps the timer acquiring, and dout is low.

The OTA reaches the filter capacitor through a transmission gate of standard-threshold devices at L=0.5, which opens when en is 0 or hold is 1. No low-threshold device touches vctrl, so the centre is kept through a power-down and through a packet with hold at 1. When en rises, the tails return, the start-up hold stays on for 85 to 170 ns more through an RC on en, so that the timer counts its 200 ns only once the detector carries signal, and the loop tracks from where it stopped. A packet after a power-down of up to 1 ms therefore needs a preamble of 1 us instead of 2 us.

| Mode figure | Limit | Worst | Where |
|---|---|---|---|
| Supply current with en at 0, bias current left out | at most 1 uA | 0.064 uA | ss_hot |
| The same at ff, 1.98 V, 85 C | at most 10 uA | 0.59 uA | ff_cold at 85 C |
| dout with en at 0 | below 0.1 V | 26 uV | every corner |
| Leakage into vctrl, en at 0 | at most 1 nA | 0.061 nA | ss_hot |
| Leakage into vctrl, hold at 1, detector at a full tone | at most 1 nA | 0.0021 nA | ss_cold |
| Step on vctrl when en falls | at most 5 mV | 2.47 mV | ff_cold |
| Step on vctrl when hold rises | at most 5 mV | 0.17 mV | tt |
| Lock after en rises, vctrl 50 mV above the lock point, L +10 % | at most 1 us | 0.402 us | tt |
| Bit errors over the PRBS7 after that warm start | 0 | 0 | tt |
| Model bit errors over a PRBS7, 1000 ones and a PRBS7 with hold at 1 | 0 | 0 | tt, model |
| OTA current through the closed switch while acquiring, vctrl at 1.0 V | at least 18 uA | 22.0 uA | ss_cold, sourcing |

The rows come from the same sign-off run at revision c20d88c on the six extracted blocks: the powerdown bench on the whole chain, the hold_leak bench on the OTA at every corner, the wake bench at tt and the model. Held at vdd in power-down, the OTA's output no longer drifts beside vctrl, and with its pull-up and the drawn switch's wiring the step when en falls is 2.47 mV at ff_cold, where the schematic gave 0.13 mV. The lock-point table that sets the wake bench's starts (`tests/cases/chain_lock_points.csv`) was regenerated from that run's chain folders after it. The drawn lock points lie 3 to 10 mV below the older table's, so the run above started 59.5 mV above the lock point. `make wake` was not run again on the drawn blocks. On revision 51c2f3b, with the schematic OTA, it ran every locked corner with L at -10 % and +10 % and vctrl 50 mV either side of the lock point, and all 16 runs locked within 1 us of en, the slowest in 0.653 us, with no bit errors (the note on the warm start).

The hold leakage sits at the simulator's gmin floor, and the varactor's n-well to substrate diode is in neither the extraction nor the library that the sign-off loads. The kit's card for that diode makes its share negligible, which the datasheet gives as an estimate. At the 1 nA limit the filter capacitor moves 50 mV in 1 ms, from which a warm start still locks within the 1 us preamble, so the datasheet specifies a power-down of up to 1 ms before the short preamble.

## Condition of use: runs of one tone

With hold at 0, daufsk tolerates runs of up to 32 equal bits of either tone (160 ns at 200 Mb/s), which covers a PRBS31 payload. Longer runs of one tone need a line code or hold at 1. `make run-length` measured this at ff_cold, the corner with the fastest tracking slew and the lowest leave threshold, with L at -10 % and +10 %, on revision 51c2f3b with the limiter and the Gilbert cell extracted: a PRBS7, a 32-bit run and the PRBS7 after it kept vctrl within 88.5 to 97.6 mV with no bit errors (82 to 89 mV on 74d9d49, before the OTA's pair was widened), and runs of 56 bits still gave no errors but 129 to 139 mV. The note on the longest run of one tone has the table.

With hold at 1 after the preamble the OTA no longer reaches vctrl, so runs of one tone do not move the centre, and what bounds a packet is the leakage into vctrl: at the 1 nA limit, 1 ms of packet moves vctrl by 50 mV, some 30 to 45 MHz of centre. A PRBS7, 1000 ones and a PRBS7 gave no bit errors with hold at 1 on the transistors at tt (`make hold-chain`, vctrl moved 0.17 mV over the 1000 ones) and on the model at every locked corner (`make hold-run`).

## Running it

The simulator, Magic, Netgen, KLayout, the SKY130 kit under `PDK_ROOT` and the `signoff` command must be installed; `tclsh` with tcltest runs the measurements' tests, and Icarus Verilog (`iverilog`, `vvp`) runs the model. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

    make chain    # the whole chain at typical with the nominal tank
    make check    # the Tcl tests, the layouts, then the sign-off of each drawn block and of the chain

A clean clone of revision c20d88c beside the project, with an empty HOME and nothing else running on the 8-core machine, passed `.ci/run` in 20.6 minutes and 108.9 CPU-minutes (1236 s wall, 6480 s user and 54 s system from `/usr/bin/time`), within the specification's 30 minutes and our own aim of 150 CPU-minutes. The run before it, at fa47a2a, took 20.5 minutes and 106.1 CPU-minutes and failed only on the power-down leakage (`doc/notes/ota-powerdown-drive.md`). With two drawn blocks, clean clones of 51c2f3b and a0c487f had taken 16.8 and 16.2 minutes and 88.7 and 86.6 CPU-minutes. The four new blocks' own sign-offs take about 2 minutes, most of it the OTA's bench at four corners, and the rest of the rise is the chain: a chain run alone at tt (`signoff sim signoff/daufsk.toml chain --corner tt --at lerr=0 --at start_high=0 --at vdd=1.8 --at temp=27`) took 190 s of CPU with the limiter and the Gilbert cell extracted and 243 s with all six. The modes added the powerdown and hold_leak benches at five corners (about 10 s of CPU a run), one warm start at tt, a hold run on the model and a planted fault on the hold logic, and the note on CI with the modes has the details. The chain, loop and run-length transients run the trapezoidal rule at a 20 ps step, and the offset bench the same rule with a little damping (`doc/notes/offset-timestep.md`).

`make wake` runs the warm start at every locked corner with L at -10 % and +10 % and vctrl 50 mV either side of the lock point, `make hold-chain` the transistors with hold at 1 through a PRBS7, 1000 ones and a PRBS7 at tt (8.3 us of transient, which stays out of CI), and `make hold-run` the same packet on the model at every locked corner.

`make layout` draws the six blocks into `build/layout` and extracts them for simulation. `make plots` needs gnuplot (Debian's gnuplot-nox) and redraws the pictures here and in the datasheet from the last sign-off run, `make curves` and `make ber`. `make model` runs the model's own bench at tt (the model against a transistor chain), `make model-params` regenerates the model's test parameters, `make ber` sweeps bit errors against input level on the model, `make model-rate` runs the model at 400 Mb/s at every corner, `make chain-400` the transistors at 400 Mb/s at every locked corner (L at -10 % from 0 V and +10 % from VDD), `make stretch-chain` the transistors at 30 mV with L at -15 % from 0 V and +15 % from VDD at every locked corner, and `make curves` the datasheet's block curves. Block benches run with `make limiter`, `make varactor`, `make ota-range`, `make gilbert`, `make slicer` and `make bias`; `make crossings` runs them at the crossed corners and `make crossings-chain` the chain at every crossing with L at -10 % from 0 V and +10 % from VDD, `make varactor-nqs` gives the varactor's lock points with the channel's non-quasi-static delay switched on as an estimate, and `make run-length` sweeps long runs of one tone. What they showed is kept in `doc/notes/`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: bias, discriminator, limiter, gilbert, ota, slicer, and the top level daufsk |
| `layout/` | one Magic script a block that draws it from the kit's generators, the painting helpers they share (`paint.tcl`), the extraction script with its MIM-coupling and merged-device steps, and the layout picture script |
| `benches/` | ngspice decks, the chain's, the hold run's and the run-length sweep's Tcl post scripts, the Tcl command benches (loop, wake, and the model's: model, model_params, model_run, model_ber) with their sub-decks, the NQS estimate and the crossed corners |
| `model/` | the real-number model, its testbenches and its make targets |
| `tcl/` | the stimulus writer, the waveform reader, the measurements, the lock-point table's generator, the model's parameters and runner, and the datasheet's table and plots |
| `tests/` | tcltest files; `tests/cases/` holds their inputs and the generated FSK source |
| `signoff/` | the sign-off configurations (the chain, and each of the six blocks as drawn), the locked limits and the pending list |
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
