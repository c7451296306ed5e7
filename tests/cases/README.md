# Test cases

Small inputs written for the Tcl tests. The waveform files follow the table that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames` set: a header of vector names, then one row a time point. `waveform_garbled.dat` has a damaged number and `waveform_cut.dat` a short row; both must be refused.

`fsk_packet.inc` (the chain's packet, with the run of ones after the PRBS7) and `run_ladder.inc` (the run-length sweep) are written by `tcl/stimulus.tcl`, and the stimulus tests check that they match what it writes now.
