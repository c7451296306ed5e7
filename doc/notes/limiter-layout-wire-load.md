# Limiter stage nodes carry five times the estimated wire

The schematic estimated 3 fF of wire on each stage node and 5 fF on each gate node. The first drawn limiter, extracted by `signoff extract signoff/limiter.toml limiter` (capacitance only), had about 21 fF on each stage node and 12 fF on each output. The limiting ratio (output at 34 mV over output at 62 mV, 2.25 GHz) fell from 0.90 to 0.83 at ss_hot, both from `signoff sim signoff/limiter.toml limiter_drawn --corner ss_hot`, once with `--schematic` and once on the extracted netlist.

Most of the extra load is not wire in the usual sense. Each cascode's drain strips run beside its source strips for the full 5 um finger, and Magic puts about 7 fF between a stage node and its mid node there. The rest is spread out: the two output straps and their channel wires side by side (2.6 fF from p to n), the next stage's gate links beside its source strips (2 to 3 fF to its tail), the load resistor body and pad, and the straps over the vss rails. A schematic check with 17 fF on each stage node and 9.5 fF on each output, all else unchanged, gave 0.87 at ss_hot, so the stage nodes account for most of the loss. Adding 50 fF on each tail node instead gave 0.89 and a smaller lag.

We shortened the source and drain contacts of the pairs and cascodes to the middle 60 % of each finger (the generator's diffcov, viasrc and viadrn), which takes the strips away from each other for 2 um of every finger, and moved the straps onto what is left. That brought the stage nodes to about 17 fF and the outputs to 9.4 fF. The ratio at ss_hot is now 0.84 on the extracted netlist.

Extracted against the old estimates, from build/extracted/limiter.spice at this revision (totals to every other net, the MIM devices themselves not counted):

| Net | Estimate | Extracted |
|---|---|---|
| inp, inn | none | 14.7 fF, of which 13.4 fF to gatep or gaten, in parallel with the MIM |
| gatep, gaten | 5 fF | 27.9 and 26.7 fF, of which 13.4 fF to inp or inn |
| stage1p, stage1n | 3 fF | 17.5 and 16.7 fF |
| stage2p, stage2n | 3 fF | 17.4 and 16.7 fF |
| outp, outn | none | 9.5 and 9.4 fF |
| mid1n, mid1p | none | 17.1 and 17.0 fF |
| tail1 | none | 49.7 fF |

The p side of each stage node carries about 0.7 fF more than the n side, because its output strap runs on to the far wire in the channel.
