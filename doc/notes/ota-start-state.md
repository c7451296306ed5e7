# Coarse detector started in tracking after power-up

The first chain run at ss_cold with L at +10 % locked only at 1.68 us and was still acquiring when the PRBS7 began, so its ripple was 86 mV. Its DC operating point had no RF, so the 300 ns average sat at zero, the timer was discharged and the coarse detector started in tracking. It only went to acquisition once the average passed the 190 mV leave threshold, about 500 ns into the run, after creeping at 0.24 V/us.

We had assumed that on a real power-up the far comparators' outputs follow the rising supply low enough for their lvt pull-ups to hold the timer at vdd, and the chain bench set the timer to vdd with `.ic` to stand in for that. A chain run from a 200 ns supply ramp with no `.ic` showed that the assumption does not hold: ss_cold locked 0.2 to 0.3 us later (1.47 us with L at -10 %, 1.53 us at +10 %) and the ripple rose to 84 to 86 mV over the PRBS7 and 97 mV with the run of ones after it. In the start-up testbench, with the detector modelled by a source at the Gilbert common mode, the same circuit did come up acquiring, so the start state depended on how the detector's common mode rose and was not designed at all.

The coarse detector now starts acquiring by construction:

- The timer polarity is reversed. A low timer means acquiring, which is where a discharged capacitor starts. It charges at 6 uA only inside the near window and is reset to vss outside it while acquiring.
- A start-up hold keeps the timer at vss until a replica of the comparator inputs, biased denser than the comparators so that it needs more headroom, can sink more than a 6 uA pfet. The replica sits on the average nodes, so the hold lasts until the comparators see their real common mode.

The start-up testbench (`benches/startup.sp`) ramps the supply from 0 V in 200 ns and in 20 us, with the bias current steady or rising with the supply, and holds the detector 100 mV off centre, between the near and far thresholds. A start in tracking stays there and reads 0 on `acquiring_end` (a hand run at tt with the hold replaced by a strong pull-up to vdd read below 1e-6 for both ramps), while the circuit reads 1.0 at every corner. The hold releases at 1.26 to 1.36 V on the slow ramp, below the 1.62 V of the slow corners, and 29 to 226 ns after the end of the fast ramp. With a quiet input, tracking follows 271 to 356 ns after the release.

| Corner | Release on the 20 us ramp | Release after the 200 ns ramp | Quiet input to tracking |
|---|---|---|---|
| tt | 1.30 V | 87 ns | 298 ns |
| ss_cold | 1.36 V | 226 ns | 356 ns |
| ss_hot | 1.32 V | 187 ns | 330 ns |
| ff_cold | 1.29 V | 33 ns | 271 ns |
| ff, 1.98 V, 85 C | 1.26 V | 29 ns | 273 ns |

These are schematic figures of `signoff sim signoff/daufsk.toml startup --corner CORNER --at ramp_ns=200,20000 --at bias_ramp=0,1` with the bias current rising with the supply (ff at 85 C as `--corner ff_cold --at temp=85`). A steady bias current moves the release by less than 0.01 V. Every chain run now starts from a 200 ns supply ramp with no initial condition inside daufsk. The runs that start from VDD tie vctrl to the supply through a bench switch until the ramp ends.
