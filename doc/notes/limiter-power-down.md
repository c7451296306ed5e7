# Limiter power-down through the cascode gates

The limiter's cascode gates, which were tied to vdd inside the block, now come out on a port vcas at the end of the port list, `vdd vss inp inn outp outn nbias vcmi vcas`. The bias block holds vcas at vdd while en is 1 and pulls it to vss while en is 0, which turns all three stages off through their cascodes.

## Why the cascodes

Pulling vcmi to vss stops stage 1 only. Stages 2 and 3 are DC-coupled, so with stage 1 off its loads lift both of its outputs to vdd, both halves of the stage-2 pair turn fully on, and stage 2's outputs in turn keep stage 3 on. Each limiter still draws its two later tails, about 2.4 mA at the nominal 1.2 mA a tail.

We checked both drawings in one scratch deck run through `signoff sim` on the extracted limiter with the bias schematic, en at 0 from a tie cell, a 20 ns supply ramp and the supply current averaged over the last 100 ns of 400 ns. One limiter had its cascode gates on vcas, the other on its own supply as drawn before.

| Corner | Gates on vdd | Gates on vcas |
|---|---|---|
| tt | 2.63 mA | 0.34 nA |
| ss_cold | 2.63 mA | 0.13 nA |
| ss_hot | 2.52 mA | 1.7 nA |
| ff_cold | 2.74 mA | 0.16 nA |
| ff, 1.98 V, 85 C | 2.61 mA | 15 nA |

With stage 1 off the later pairs sit at full Vds, so their tails run somewhat above 1.2 mA.

## Drawing

Each stage's cascode gate bar had a metal1 link at its centre that ran up between the two loads into the vdd rail. The link now stops 0.3 um below the metal1 strap that joins the load tops to the rail. A metal2 line runs over the three gate bars, with two via1 cuts onto each bar where its link leaves it, and on across the right-hand channel and the guard ring to the block's right edge, where it carries the port vcas. The link stays between the loads because it shields them from each other.

Nothing else moved. The ABBA pairs and cascodes, the side-by-side loads, the dummies, the taps, the guard ring and the labels gatep, gaten, stage1p, stage1n, stage2p and stage2n are as drawn before. The outline is still 69.61 by 46.2 um, so the block stays at 3216 um2. The vcas line carries only gate current and no current path changed, so the current-density figures of the design review's section on the drawn limiter are unchanged.

A first version ran the metal2 line in the gap between the cascode row and the loads and took the link out from between the loads. It passed as well, but it put up to 0.28 fF more on the stage nodes and 0.08 fF more between the two loads of each stage, and the limiting ratio at ss_hot fell from 0.8408 to 0.8404. Over the gate bars the line sits on its own net, and only the metal3 wires from the load bottoms cross it.

Extracted totals to every other net, from `make layout` before (the drawing at 73b3b97) and after:

| Net | Before | After |
|---|---|---|
| stage1p, stage1n | 17.45, 16.71 fF | 17.54, 16.73 fF |
| stage2p, stage2n | 17.42, 16.68 fF | 17.51, 16.88 fF |
| outp, outn | 9.47, 9.35 fF | 9.57, 9.56 fF |
| vcas | none | 27.8 fF, of which 10.6 fF to vss |

## Own rows

Before is the limiter_drawn bench through `signoff sim` at each corner on the extraction of the drawing at 73b3b97, with that revision's schematic, bench and bias block. After is `signoff run signoff/limiter.toml` on the new drawing, which passed KLayout's and Magic's full DRC, LVS (25 devices and 9 ports) and both rows. Its bench has the bias block with en at 1 from a tie cell and each limiter's vcas on its own supply. Both are extracted.

| Corner | Ratio before | Ratio after | Lag before | Lag after |
|---|---|---|---|---|
| tt | 0.8603 | 0.8602 | 3.725 deg | 3.723 deg |
| ss_cold | 0.9299 | 0.9297 | 3.017 deg | 3.027 deg |
| ss_hot | 0.8408 | 0.8407 | 2.586 deg | 2.586 deg |
| ff_cold | 0.8793 | 0.8793 | 4.161 deg | 4.157 deg |

The limits are a ratio of at least 0.82 and a lag of at most 4.5 degrees. The limiter bench at tt on the new extraction gives stage gains of 3.15, 3.16 and 2.44 and a supply current of 3.72 mA, against 3.15, 3.16, 2.44 and 3.73 mA before.
