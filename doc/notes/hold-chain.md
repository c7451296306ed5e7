# Hold on the transistors

With hold at 1 the filter capacitor's transmission gate is open, so the centre stays where the preamble left it however long a run of one tone lasts. The model checks this at every corner. `make hold-chain` checks it once on the transistors, at tt with the nominal tank.

The deck `benches/hold_chain.sp` is the chain's deck with a longer packet, the chain's 2 us preamble followed by a PRBS7, 1000 ones and another PRBS7 (`tests/cases/hold_packet.inc`, from `tcl/stimulus.tcl --hold`). vctrl starts from 0 V after the 200 ns supply ramp. en is tied high by `sky130_fd_sc_hd__conb_1`, and hold comes from a PWL source through `sky130_fd_sc_hd__buf_2`, rising as the preamble ends at 2 us, where the MAC would set it. The run is 8.3 us at the chain's 20 ps trapezoidal step and took about 16 minutes, so it stays out of CI.

The post (`benches/hold_chain_post.tcl`) counts bit errors over everything after the preamble (PRBS7, 1000 ones, PRBS7) at the best single latency, as the chain does. The drift is vctrl's mean over the last bit of the run minus its mean over the first bit.

| Figure | Value |
|---|---|
| hold_bit_errors, over 1254 bits | 0 |
| hold_drift_mv, over the 1000 ones (5 us) | -0.17 |
| vctrl peak to peak from the preamble's end to the packet's end | 0.44 mV |
| Lock time in the preamble, hold at 0 | 1.023 us |
| vctrl at lock | 0.913 V |
| Eye over the payload | 647 mV |

These come from `make hold-chain` (the hold_chain bench at tt with lerr=0) on revision fc7338d. The limiter and the Gilbert cell were extracted and the OTA, bias, slicer and discriminator were schematic, as in the chain.

With hold at 0 the loop tolerates runs of up to 32 bits (see the note on the longest run of one tone). With hold at 1, vctrl moved by 0.1 mV when hold rose and then stood still within 0.44 mV, while the detector's 200 ns average sat at -342 mV over the run, a full tone. The movement is a settling, not a leakage. vctrl (averaged over 10 ns) fell by 0.076 mV from 2.3 to 3.0 us, by 0.037 mV from 4 to 5 us and by 0.014 mV from 6 to 7 us, and stood within 0.015 mV from 7 to 8.2 us, where a leakage would move it at a steady rate. The hold_leak bench puts the leakage at pA.
