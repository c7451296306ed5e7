# daufsk

daufsk is a self-centering non-coherent FSK demodulator for SKY130 at 1.8 V. It takes a two-tone IF at 1.75 and 2.25 GHz and delivers 200 Mb/s CMOS data. The input V1 drives a C1-L-C2 network whose output V2 leads or lags V1 by about 50 degrees depending on the tone. Two limiters square V1 and V2 and a Gilbert cell multiplies them, so the detector output is positive for one tone and negative for the other. A continuous-time slicer turns it into data.

The centre of the network, 1/sqrt(L(C1+C2)), drifts with process, temperature and the inductor. We close a loop around it: an RF-CF network averages the detector, a five-transistor OTA pumps the average into a 20 pF filter capacitor, and the capacitor voltage (vctrl) sets the varactor C2. The loop settles where the two tones sit symmetrically about 90 degrees, which with the bench tank is their RMS frequency, 2.016 GHz. The OTA tail has two steps, 24 uA while the detector's 300 ns average is far from zero and 6 uA once it has stayed near zero, so the loop locks fast and then rides through long runs of one tone with little ripple.

```
 inp/inn ──┬──────────────────────► limiter A ──► lo ──┐
   (V1)    │                                           ├─► gilbert ──► det ──┬─► slicer ──► dout
           C1   lp/ln (V2, 0 V DC)       MIM coupling   │                     │
           └──┬───────────────────────► limiter B ──► rf ──┘                   RF-CF
              │                                                               │
        bench L (Q=5)   C2 gate on V2, well on vctrl ◄── filter C ◄── OTA ◄───┘
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads, no layout yet), in the sign-off run `signoff run signoff/daufsk.toml` that `make check` makes at this revision. Each row is run at tt, ss_cold, ss_hot and ff_cold with L at -10 % and +10 %, and the worst case is shown. These runs start vctrl at 0 V, the discharged filter capacitor.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Bit errors, typical corner, nominal L | 0 | 0 | tt |
| Supply current, typical corner | at most 18 mA | 9.25 mA | tt |
| Lock time from a rail | at most 2 us | 1.258 us | ss_cold, L -10 % |
| Bit errors over the PRBS7 after lock | 0 | 0 | every run |
| Slicer-input eye height | at least 80 mV | 553 mV | ff_cold, L +10 % |
| Control ripple after lock | at most 100 mV | 64.8 mV | ss_cold, L -10 % |
| Control margin to either rail | at least 0.2 V | 0.437 V | ss_cold, L -10 % |
| Loop phase margin | at least 45 degrees | 82.4 degrees | ss_cold, L +10 % |
| Centre error, 40 mismatch samples | at most 50 MHz | 22.4 MHz | ss_cold, sample 5 |
| Model eye height against the transistors | at most 15 % | not measured, the model is not built | |
| Model bit errors at 30 mV, L off by 15 % (stretch) | 0 | not measured, the model is not built | |

Our own rows, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Lock time from VDD, L +10 % | at most 2 us | 1.211 us | ss_hot |
| Bit errors after a start from VDD, L +10 % | 0 | 0 | every corner |
| Control peak to peak over the PRBS7 and 24 ones after it | at most 100 mV | 64.8 mV | ss_cold, L -10 % |

The worst ripple, at ss_cold with L at -10 %, comes from a late lock: the coarse detector is still acquiring for the first 160 ns of data there, because the loop locks at 1.26 us and tracking only follows once the detector's average has stayed inside its window for 300 ns. What is still open is listed in `signoff/pending`: the real-number model and its two rows, the layouts, three of the planted faults and the later sweeps.

The control voltage of each corner run, from 0 V through lock (the dashed line is the end of the preamble), and the slicer-input eye at tt with the nominal tank over the PRBS7. Both are schematic results of the sign-off run above, drawn by `make plots`.

![vctrl from 0 V at every corner](doc/plots/vctrl_lock.png)

![slicer-input eye at tt](doc/plots/eye_tt.png)

## Running it

The simulator, the SKY130 kit under `PDK_ROOT` and the `signoff` command must be installed; `tclsh` with tcltest runs the measurements' tests. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

    make chain    # the whole chain at typical with the nominal tank
    make check    # the Tcl tests, then the whole sign-off run

`make chain` runs one transient of 2.785 us. On this revision it took 7 min 20 s of CPU in all (ngspice on one thread plus the Tcl post script), measured with `/usr/bin/time make chain` with nothing else running on the 8-core machine. The limit we hold it to is 8 minutes.

`make plots` needs gnuplot (Debian's gnuplot-nox) and redraws the two pictures above from the last sign-off run. Block benches run with `make limiter`, `make varactor`, `make ota-range`, `make gilbert`, `make slicer` and `make bias`. What they showed is kept in `doc/notes/`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: bias, discriminator, limiter, gilbert, ota, slicer, and the top level daufsk |
| `benches/` | ngspice decks, the chain's Tcl post script and the loop's Tcl command bench |
| `tcl/` | the stimulus writer, the waveform reader, the measurements and the plot script |
| `tests/` | tcltest files; `tests/cases/` holds their inputs and the generated FSK source |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on each design failure |

## Top-level ports

| Port | Use |
|---|---|
| vdd, vss | 1.62 to 1.98 V supply, ground |
| inp, inn | IF input (V1), biased inside to vcm1; drive it through a coupling capacitor |
| lp, ln | V2; the tank inductor goes between them |
| ibias | 50 uA into the master nfet diode |
| vctrl | filter capacitor, brought out for observation and the bench's start condition |
| dout | CMOS data |
