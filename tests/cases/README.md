# Test cases

Small inputs written for the Tcl tests. The waveform files follow the table that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames` set: a header of vector names, then one row a time point. `waveform_garbled.dat` has a damaged number and `waveform_cut.dat` a short row; both must be refused.

`fsk_packet.inc` (the chain's packet, with the run of ones after the PRBS7) and `run_ladder.inc` (the run-length sweep) are written by `tcl/stimulus.tcl`, and the stimulus tests check that they match what it writes now.

`fsk_packet_400.inc` is the same packet at 400 Mb/s (`tclsh tcl/stimulus.tcl --bit-ns 2.5`), also checked against the generator.

`model_params_tt.svh` holds the real-number model's parameters at tt, written by `make model-params` from the block benches (the `model_params` bench, then a copy). `make model-test` uses it, so that the model's own checks need no transistor run. Regenerate it when a block or a block bench changes.

`values_small.csv` is a short table in the form of a sign-off run's `values.csv`, for the datasheet table's tests.

`wake_packet.inc` (1 us of 1010 preamble and a PRBS7, starting at en rising 300 ns into the run) and `hold_packet.inc` (the chain's preamble, a PRBS7, 1000 ones and a PRBS7) are the warm-start and hold packets, written by `tcl/stimulus.tcl --wake` and `--hold` and checked against the generator.

`chain_lock_points.csv` holds vctrl at lock for each corner, tank error and start rail of a set of chain runs. `tcl/lock_points.tcl` writes it from the chain's run folders, and its first line names them. The wake bench starts vctrl 50 mV either side of these points. The folders `lock_points/`, `lock_points_garbled/`, `lock_points_missing/` and `lock_points_unlocked/` are small run folders in the same layout for the generator's tests. The first is a good set, and the others hold a damaged number, a missing lock point and a run that never locked.

`mim_lone.spice` and `mim_block.spice` are small netlists in the form that Magic's ext2spice writes: one 12 by 12 um MIM extracted alone, and a block with three MIMs, a capacitor pair split over two lines and a multiplier, for the tests of the extraction's MIM coupling step.

`merged_block.spice` is a small netlist in the same form with merged transistors (whole, fractional and single counts), a resistor and a capacitor, for the tests of the step that gives merged transistors the mismatch of their whole area.
