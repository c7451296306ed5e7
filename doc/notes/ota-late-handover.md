# Handover to tracking came after the data at ss_cold, L +10 %

The first sign-off run on the extracted limiter and Gilbert cell, with the chain started from a supply ramp, failed one row. At ss_cold with L at +10 % the loop locked at 1.62 us, and the control moved by 45 mV every 50 ns through the PRBS7, which is the 24 uA acquisition slew. The coarse detector was still acquiring when the data began. The ripple over the PRBS7 was 83 mV and over the PRBS7 with the 31 ones 209 mV, against 100 mV.

That case starts slowly. The centre at vctrl = 0 is only 47 MHz above 2.016 GHz, so for the first 200 ns the detector gives 20 to 100 mV and the OTA is not yet slewing at full current. The handover then needs the fast average to fall inside the near window and the timer to run out, and ota_range put that at 824 ns after a full-scale input is taken away at ss_cold. Data anywhere in the fast average keeps it outside the window, so a handover that has not happened by 2 us does not happen at all until the data stops.

We cut the timer to 200 ns (XC7 from 31.2 to 25.5 um a side) and the fast path beside the average resistors from 57 to 40 kohm. ota_range at ss_cold now gives a handover 608 ns after the input is taken away and 221 ns from release to tracking. A larger switch (nfet W=4, lvt pfet W=10) gained only another 5 ns and was not kept. The same chain case then read lock at 1.616 us, 23.3 mV of ripple over the PRBS7 and 54.7 mV with the 31 ones. The tracking average and the leave threshold are unchanged, so the long-run figures of the ota_range testbench stay as they were (31 ones move vctrl by 38 mV at ss_cold).

These are `signoff sim signoff/daufsk.toml ota_range --corner ss_cold` and `signoff sim signoff/daufsk.toml chain --corner ss_cold --at lerr=0.1 --at start_high=0`, with the limiter and the Gilbert cell extracted and the other blocks as schematics.
