# Longest run of one tone

While tracking, a run of one tone drives the OTA at its tracking slew for as long as it lasts, so vctrl walks away from its lock level until the data changes again. Beyond some length the walk breaks the 100 mV ripple limit, and if the average of the run reaches the leave threshold the loop goes back to acquisition and pulls the centre onto the tone. Neither happens in a PRBS7, whose longest run is 7 bits, so we measure the longest run that daufsk tolerates and state it as a condition of use.

`make run-length` runs the chain at ff_cold, the corner with the fastest tracking slew (0.35 V/us) and the lowest leave threshold (173 mV), with L at -10 % and +10 %. After the preamble, each run length of `pattern::ladder` (32 and 56 bits) is sent as two PRBS7s and a run of ones, then two PRBS7s and a run of zeros, and a last PRBS7 closes the packet. The first PRBS7 lets the loop recover from the run before, and the second is the reference. A run passes if vctrl stays within 100 mV peak to peak over the reference, the run and the PRBS7 after it, with no bit errors over the same bits. The post script also gives the peak to peak without the PRBS7 after the run, as the chain's long-run row takes it, and the number of bits of the run for which that stays inside 100 mV.

| L | Run | Peak to peak with the PRBS7 after | Errors | Without the PRBS7 after | Bits inside 100 mV |
|---|---|---|---|---|---|
| -10 % | 32 ones | 82.2 mV | 0 | 69.3 mV | all 32 |
| -10 % | 32 zeros | 89.0 mV | 0 | 72.0 mV | all 32 |
| -10 % | 56 ones | 124.8 mV | 0 | 112.1 mV | 48 |
| -10 % | 56 zeros | 131.3 mV | 0 | 116.5 mV | 45 |
| +10 % | 32 ones | 83.5 mV | 0 | 70.3 mV | all 32 |
| +10 % | 32 zeros | 87.3 mV | 0 | 73.6 mV | all 32 |
| +10 % | 56 ones | 126.5 mV | 0 | 114.9 mV | 46 |
| +10 % | 56 zeros | 126.3 mV | 0 | 119.3 mV | 44 |

These are `make run-length` on revision 74d9d49 (`signoff sim signoff/daufsk.toml run_length --corner ff_cold --at lerr=-0.1` and `--at lerr=0.1`), with the 200 ns timer and 40 kohm fast path, the limiter and Gilbert cell extracted, the other blocks schematic, and the trapezoidal rule at 20 ps. An earlier run on the schematic of every block, with the 300 ns timer and gear at 10 ps, gave the same tolerated run and every figure within 1.9 mV of these; each of those runs took about 36 CPU minutes.

daufsk tolerates runs of up to 32 equal bits of either tone (160 ns at 200 Mb/s), which covers a PRBS31 payload. Even 56 bits gave no bit errors and kept the coarse detector tracking. The limit is the ripple, and the PRBS7 after the run adds 7 to 17 mV to it, because the loop recovers from the run while the data already moves vctrl again. The zeros tone (1.75 GHz) is the tighter one by a few bits.

The first version of the sweep sent runs of 36, 44 and 52 bits with a single PRBS7 between them. Every PRBS7 after the first still carried the recovery from the run before it, in the other direction, so the zeros of 36 bits read 109 mV and the sweep put the tolerated run of zeros at 0. Only the first run, 36 ones after the preamble, was clean (90.4 mV with the PRBS7 after it). The settling PRBS7 was added for that reason.

On revision 51c2f3b, with the OTA's pair at W=80 L=4 and its larger tracking gain, the same command gave:

| L error | Run | vctrl peak to peak with the PRBS7 after it | Errors | Run alone | Bits within 100 mV |
|---|---|---|---|---|---|
| -10 % | 32 ones | 88.5 mV | 0 | 72.8 mV | all 32 |
| -10 % | 32 zeros | 97.6 mV | 0 | 73.3 mV | all 32 |
| -10 % | 56 ones | 132.0 mV | 0 | 116.5 mV | 45 |
| -10 % | 56 zeros | 138.6 mV | 0 | 117.3 mV | 45 |
| +10 % | 32 ones | 89.3 mV | 0 | 73.2 mV | all 32 |
| +10 % | 32 zeros | 93.5 mV | 0 | 73.7 mV | all 32 |
| +10 % | 56 ones | 132.1 mV | 0 | 117.1 mV | 45 |
| +10 % | 56 zeros | 129.0 mV | 0 | 118.6 mV | 44 |

The tolerated run stays 32 bits of either tone, with no errors up to 56 bits, but its margin shrank: 32 zeros with the PRBS7 after them read 97.6 mV against 89.0 mV before, 2.4 mV inside the 100 mV that sets the limit.
