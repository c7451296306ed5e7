# Test cases

Small inputs written for the Tcl tests. The waveform files follow the table that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames` set: a header of vector names, then one row a time point. `waveform_garbled.dat` has a damaged number and `waveform_cut.dat` a short row; both must be refused.
