# Detector sweep read the start-up drift

The first detector sweep ran one short transient a frequency from a supply ramp, averaging from 80 to 100 ns. At 1.5 GHz it read 717 mV against 401 mV after 1 us. Two things were still settling. The limiter output swings and the Gilbert output common mode drift after the ramp with a time constant of about 180 ns. The input common mode vcm1 charges the bench's 20 pF couplings through its half-supply divider (about 45 kohm), with a time constant of about 2.4 us, and was near 0.27 V at 550 ns.

The sweep now settles once for 1 us, then steps the tone phase-continuously, 40 ns a frequency, and averages over whole periods in the last 20 ns of each step, all in one transient. The drift left at 1.5 GHz is about 3 mV by extrapolation.

vcm1 sets only the DC level of V1, since limiter A is MIM-coupled with its own bias, so its slow settling does not reach the chain's rows. It does mean that a source coupled through large capacitors leaves V1's DC level moving for several microseconds after power-up (the datasheet's application notes).
