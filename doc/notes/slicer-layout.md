# Slicer layout

The slicer is three device rows with a substrate tap ring round them. Every device has its gate contacts on the bottom only, so its gates drop into a channel of metal 2 tracks below its row and its source and drain strips rise into a channel above it, and the two never cross. Metal 3 risers join a net's tracks in different channels. The bottom row holds the tails XM1 and XM4 with their enable switches XM13 and XM14. The middle row holds the two input pairs. The top row holds the loads XR1 and XR2 on the left, then the lvt mirror and the output stage's pfets in one n-well, tapped along its top, and the output stage's nfets beyond the well on the right. The block is 31.5 by 52.8 um, 1663 um2.

nbias, en, inp and inn leave on the left edge in metal 2, and vdd and dout on the right edge. vss is the ring.

## Matching

| Group | Arrangement | Why |
|---|---|---|
| Preamp pair XM2, XM3 | halves of 5 um in the order XM2 XM3 XM3 XM2, a dummy at each end | both devices share one centroid, so a linear gradient along the row cancels out of the offset |
| Second pair XM5, XM6 | halves of 8 um in the order XM5 XM6 XM6 XM5, a dummy at each end | the same, for the stage that feeds the mirror |
| Loads XR1, XR2 | side by side, one orientation | a gradient moves both preamp outputs alike |
| Mirror XM7, XM8 | side by side, one lvt dummy at each end | both sides see the same neighbours |

The dummies have their gates and strips on vss (vdd for the lvt pair) and signoff's LVS drops them. A tap strip stands beside the second pair, whose far dummy is more than 15 um from the ring.

## Current paths

The preamp's tail carries 0.2 mA, each load 0.1 mA, the second stage's tail 0.4 mA and each side of the mirror 0.2 mA. Figures come from the script's geometry, against the average-current figures of the kit's standard-cell technology LEF at 90 C. Every via on these paths has at least two cuts.

| Path | Current | Narrowest wire or via | Limit |
|---|---|---|---|
| XM4 sources onto the vss track | 0.4 mA | five 0.23 um met1 strips, 10 via1 | 3.2 mA, 2.9 mA |
| XM1 sources onto the vss track | 0.2 mA | three 0.23 um met1 strips, 6 via1 | 1.9 mA, 1.7 mA |
| vss track to the ring | 0.6 mA | met2 0.64 um, 2 via1 at each end | 1.8 mA, 0.58 mA at each end |
| tail drains onto their switch tracks | 0.2 and 0.4 mA | 4 and 8 via1 | 1.2 and 2.3 mA |
| XM13, one source and one drain strip | 0.2 mA | met1 0.23 um, 2 via1 | 0.64 mA, 0.58 mA |
| XM14, each half | 0.2 mA | met1 0.23 um, 2 via1 | 0.64 mA, 0.58 mA |
| tail risers up to the pairs | 0.2 and 0.4 mA | met3 0.4 um, 2 via2 at each end | 2.7 mA, 0.96 mA |
| pair halves onto their tracks | 0.05 and 0.1 mA | 2 via1 | 0.58 mA |
| load heads onto qn and qp | 0.1 mA | head met1 0.59 um, 2 via1 | 1.6 mA, 0.58 mA |
| qn and qp risers | 0.1 mA | met3 0.4 um, 2 via2 | 2.7 mA, 0.96 mA |
| mirror drains, one strip each | 0.2 mA | met1 0.23 um, 2 via1 | 0.64 mA, 0.58 mA |
| mir and sout risers | 0.2 mA | met3 0.4 um, 2 via2 | 2.7 mA, 0.96 mA |
| vdd track | 0.6 mA | met2 0.64 um | 1.8 mA |

The single drain strips of XM13, XM14 and the mirror run closest, at about a third of their figure.

## Results

The row is the delay from the input crossing to dout at half supply with 80 mV differential, the later of the two edges, on benches/slicer.sp (`signoff run signoff/slicer.toml`), limit 0.5 ns. The drawn block carries 172 fF of wiring in all.

| Corner | Schematic | Drawn |
|---|---|---|
| tt | 0.253 ns | 0.375 ns |
| ss_cold | 0.290 ns | 0.434 ns |
| ss_hot | 0.317 ns | 0.474 ns |
| ff_cold | 0.215 ns | 0.314 ns |

The same runs give, for the drawn block, a pulse-width error at 80 mV of 28, -19, -44 and 71 ps (schematic 21, -12, -29 and 49 ps) and a supply current of 0.62, 0.56, 0.55 and 0.66 mA, in the order of the table. doc/notes/slicer-layout-wire-delay.md gives where the extra delay comes from.
