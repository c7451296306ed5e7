# Lock measurement read the carrier residue as an offset

The first chain run at tt with the nominal tank reported no lock (2.785 us, the full run), although vctrl had settled by 1.1 us and bit errors were zero. The lock procedure resampled the detector onto a 1 ns grid before taking its 200 ns average. The detector carries about 220 mV peak to peak at twice the tone frequency (3.5 and 4.5 GHz), and on a 1 ns grid that residue aliases to a fixed pattern, which averaged to about -18 mV. So the loop looked parked 18 mV from zero, outside the 15 mV band.

The averages are now taken from the exact running integral of the waveform as written by the simulator, and only evaluated every 1 ns. The same run then reads a lock at 1.1 us. The tcltest case lock-7 puts a 4 GHz residue whose crests fall on the 1 ns grid onto a known detector step, so the old method would fail it.
