# CI with the modes

The modes added work to CI: the powerdown and hold_leak benches at the four locked corners and at ff, 85 C, one warm start of 2 us at tt, a second model run with hold in `model_run`, the two new benches inside every run of the model's block benches, and a planted fault on the hold logic. The two new benches first ran at a 0.1 ns step and took about 55 s a run. Neither needs it, since there is no RF on the powerdown bench and the hold_leak bench only reads levels and a step 400 ns after its edge, so both run at 1 ns in about 8 s, with the same figures (the hold step at tt 0.0138 mV at both steps, the power-down current at tt 15.6 and 17.3 nA).

The open-mirror fault had rerun a whole 2.82 us chain to its end, some 10 CPU-minutes when it shares the machine. It now fails the OTA's acquisition current on the hold_leak bench, which runs in seconds.

A clean clone of revision 783db07 with an empty HOME and nothing else running passed `.ci/run` in 1374.7 s (22.9 minutes) and 7463.9 s of user and 57.5 s of system CPU (125.4 CPU-minutes). The daufsk sign-off spent 937 s on its rows and 219 s on its four faults. A clean clone of 683c76d, which moves the open-mirror fault to the OTA's acquisition current on the hold_leak bench, took 1375.2 s and 7182.1 s of user and 61.8 s of system CPU (120.7 CPU-minutes), with 889 s on the rows and 216 s on the faults. Clean clones before the modes took 30.0 and 30.7 minutes and 164.3 and 162.8 CPU-minutes. Moving the fault off the chain saves about 10 CPU-minutes. We did not measure where the rest of the difference comes from, and runs that share the cores slow each other down by different amounts from one run to the next.
