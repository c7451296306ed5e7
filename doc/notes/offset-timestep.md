# Offset bench: timestep too small on mismatch samples

With all six blocks drawn, the offset bench at ss_cold lost 7 of its 40 mismatch samples (`signoff sim signoff/daufsk.toml offset --corner ss_cold`). Each stopped at a bit edge of the FSK source (3, 4.1, 5, 10 or 25 ns) with "timestep too small", at the internal body node of a device in the OTA, the slicer or the bias block, and one of them spent 17 minutes at tiny steps first. The same samples failed again after the extraction's mismatch step changed (see Merged fingers carried one finger's mismatch), so each failure belongs to its sample's draw. The bench runs the trapezoidal rule at 20 ps, which does not damp the body networks' fast modes once a sharp edge has excited them.

ngspice's xmu option mixes a little backward Euler into the trapezoidal rule. At 0.45 every sample runs, in 12 to 13 s each. Against gear at a 5 ps step (34 s a sample), sample 1 reads 23.21 MHz of centre error at xmu 0.45, 23.24 MHz with gear and 23.49 MHz with the plain trapezoidal rule, and sample 38, which failed, reads 22.23 MHz at xmu 0.45 and 22.33 MHz with gear. At 0.49 the run crawled. The offset bench alone takes xmu = 0.45, since only it runs mismatch samples, and the chain, loop and run-length transients keep the plain rule.
