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

RESULTS_TABLE

## Running it

The simulator, the SKY130 kit under `PDK_ROOT` and the `signoff` command must be installed; `tclsh` with tcltest runs the measurements' tests. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

    make chain    # the whole chain at typical with the nominal tank
    make check    # the Tcl tests, then the whole sign-off run

`make chain` runs one transient of 2.785 us. CPU_TIME

Block benches run with `make limiter`, `make varactor`, `make ota-range`, `make gilbert`, `make slicer` and `make bias`. What they showed is kept in `doc/notes/`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: bias, discriminator, limiter, gilbert, ota, slicer, and the top level daufsk |
| `benches/` | ngspice decks, the chain's Tcl post script and the loop's Tcl command bench |
| `tcl/` | the stimulus writer, the waveform reader and the measurements |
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
