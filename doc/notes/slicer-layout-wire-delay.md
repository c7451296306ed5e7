# Slicer delay on the first drawn block

The slicer's own row holds the delay at 80 mV under 0.5 ns, set from the schematic's 0.317 ns at ss_hot. The first drawn block read 0.556 ns at ss_hot (`signoff run signoff/slicer.toml`), against 0.323 ns for the same extracted netlist with all its wiring capacitors taken out, so the junctions of the split devices cost little and the wiring all of it.

Taking one node's wiring capacitors out at a time, on that netlist at ss_hot, showed where it sat. x1, the output inverter's node, carried 12.9 fF and cost 95 ps. sout carried 18.8 fF and cost 63 ps, dout 15.1 fF and 61 ps, qp and qn about 15 fF and 36 to 43 ps each. x1 and dout ran 30 and 18 um on metal 3 between the output nfets in the pair row and the output pfets in the top row. Both strips of a small device rise side by side to their tracks, up to 9 um for the output nfets, which put 3 fF from x1 to vss and 2.6 fF from x1 to dout. qn and qp ran on neighbouring tracks and risers, 3.4 fF between two nodes that swing in opposite directions.

We moved the output nfets into the top row beyond the n-well, so x1 and dout stay within the row and its channel. The top row now lines up at the top, and x1, dout and sout take the lowest tracks above it, so their rises run short. qn and qp keep a track between them in each channel, and their risers stand 2.5 um apart. The risers carry their two via2 cuts one above the other and stay one cut wide.

| Node | First drawn | Now |
|---|---|---|
| x1 | 12.9 fF | 6.9 fF |
| dout (the bench's inverter not counted) | 15.1 fF | 6.7 fF |
| sout | 18.8 fF | 16.3 fF |
| qn, qp | 15.3, 14.9 fF | 12.3, 13.0 fF |
| delay at 80 mV, ss_hot | 0.556 ns | 0.474 ns |

Most of what is left on sout, mir, qn and qp is the pairs' own drain strips beside their source strips, some 5 to 6 fF to the tail node on each, which any drawing of these fingers has.
