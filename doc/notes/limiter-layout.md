# Limiter layout

Three gain stages stand left to right, 15 um apart, each a column of tail, ABBA input pair, ABBA cascodes and two side-by-side loads, with the input MIMs and bias resistors on the left and a substrate tap ring round the block. Stage outputs cross the channel on the right of each column to the next stage's gates. The block is 3216 um2.

## Current paths

Each stage's tail carries 1.2 mA and each load 0.6 mA. The figures come from the script's geometry, counted on the GDS, against the average-current figures of the kit's standard-cell technology LEF at a junction temperature of 90 C.

| Path | Current | Narrowest wire or via | Limit |
|---|---|---|---|
| tail sources to the vss rail | 1.2 mA | nine 0.23 um met1 strips | 5.8 mA |
| tail drains to their met2 strap | 1.2 mA | 32 via1 | 9.3 mA |
| tail strap up to met3 and down to the pair's tail strap | 1.2 mA | 8 via2, met3 0.8 um | 3.8 mA, 5.4 mA |
| pair sources onto the tail strap | 1.2 mA | 36 via1 | 10.4 mA |
| pair drains onto a mid strap, one side | 0.6 mA | 4 via1, met2 strap 0.45 um | 1.16 mA, 1.26 mA |
| mid strap to met3 and to the cascode's mid strap | 0.6 mA | 3 via2 at each end, met3 0.4 um | 1.44 mA, 2.7 mA |
| cascode sources and drains | 0.6 mA | 4 via1 | 1.16 mA |
| cascode drain strap to met3 | 0.6 mA | 3 via2, met2 strap 0.4 um | 1.44 mA, 1.12 mA |
| met3 up to the load's lower head | 0.6 mA | 6 via2 and 6 via1 | 2.9 mA, 1.74 mA |
| load's upper head to the vdd strap | 0.6 mA | mcon array of the head | over 10 mA |

Each load's current first passed through one via2 cut on the drain strap, one under the load and two via1 cuts, 0.6 mA through cuts rated 0.48 and 0.58 mA, with no second cut beside the first on the signal path. The strap holds one row of via2, so the three cuts stand side by side along it, growing away from the neighbouring met3 wire. The stage outputs still leave their straps through one via2 each into the output channel. They carry only the next stage's gate current, and the channel's 0.3 um wire spacing leaves room for one cut.
