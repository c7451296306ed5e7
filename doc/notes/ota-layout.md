# OTA layout

The capacitors fill a field on the left of the block. A vss spine, a bus of 34 metal 3 columns and six device rows follow to the right, and a vdd spine runs down the right edge. The block is 244.8 by 212.1 um, 51 955 um2 by the sign-off area figure, of which 12 965 um2 is MIM.

Each row stands on its own supply rail, a p tap under an nfet row and an n tap under a pfet row, with the row's source and drain tracks (metal 2) between the rail and the devices and its gate tracks above them. Every terminal drops to its track on a metal 1 strip. A net that appears in more than one channel climbs its own column in the bus, and every capacitor's top plate reaches its column on a metal 4 lane. The four comparators and their loads stand in groups on a common 26 um pitch, each group of loads in the row below its comparator, and each comparator's load node and output climb two short columns of their own over the middle of its input pair. From the bottom the rows are the logic nfets (the tail steps, the divider switches, the filter switch's nfet, the start-up replica, the wake inverters, the timer and the mode inverters), the logic pfets (the filter switch's pfet, the mirror and the rest of the logic), the input pair, the resistors, the comparator loads and the four window comparators. The pair thus sits between the mirror and tail below it and the dividers above it, which keeps both the OTA's inner nodes and its gate nodes on short columns.

The field holds the filter capacitor as three columns of four 28 um units, joined column by column on metal 4 and across the top to vctrl, which leaves the block on metal 4 at the left edge. The averaging capacitors XC5 and XC6, the timer's XC7 and the two halves of the wake capacitor XC8 sit below the filter, and the RF-CF capacitors XC1 and XC2 between them and the filter, level with the pair's gate tracks and the dividers. All bottom plates are vss and share one metal 3 sheet, tied to the vss spine at five places. The filter switch XM96 and XM97 stands at the left end of the two logic rows, the end nearest the filter capacitor, with the bus between them.

The script places every device from a row table that gives each strip's and each gate's net by hand, and the channels' track orders are written out beside each row.

## Matching

| Group | Arrangement | Why |
|---|---|---|
| Input pair XM1, XM2 | ABBAABBA in two-finger units with a dummy at each end, each device on one drain track and one gate track along the whole row, an empty track between the gate tracks | its offset is the centre error, and the units of each device share one centroid |
| Mirror XM3, XM4 | side by side, same orientation | a gradient moves both alike |
| RF-CF dividers XR1 to XR4 | one row, XR2a XR4a XR1 XR3 XR2b XR4b, every leg in the same orientation, each long leg in two 48.475 um halves | each divider's two legs share a centroid, so a gradient leaves the two ratios alike |
| Comparator pairs XMk01, XMk02 | ABBA in single-finger halves between dummies, one group for each comparator | they set the window thresholds |
| Comparator loads XMk03, XMk04 | side by side, in the row below their comparator | the same thresholds |

The averaging resistors XR5 and XR6 fold into ten 29.9 um segments each, on either side of the dividers and mirrored about them, with XR7 and XR8 between.

## Current paths

The OTA tail carries 24 uA while acquiring, 12 uA a side, and the same current reaches the filter capacitor through the switch. Each RF-CF divider draws at most 54 uA from the Gilbert outputs at 1.98 V. The far comparators' tails carry 20 uA, the near ones 6 uA, the start-up replica 12 uA and the timer and its bias 6 uA each. The whole block draws 85 to 92 uA from vdd while acquiring. Figures come from the script's geometry, against the average-current figures of the kit's standard-cell technology LEF at 90 C. Every via on these paths has at least two cuts.

| Path | Current | Narrowest wire or via | Limit |
|---|---|---|---|
| mirror and pair strips to their tracks | 12 uA | met1 0.23 um, 2 via1 | 0.64 mA, 0.58 mA |
| drive, mirror and tail between rows, through their bus columns | 24 uA | met2 track 0.64 um, 2 via2 at each end, met3 0.74 um | 1.79 mA, 0.96 mA, 5.0 mA |
| tail steps XM95, XM5, XM7, XM6 to the vss rail | 24 uA | met1 0.23 um, 2 via1 | 0.64 mA, 0.58 mA |
| switch to the filter capacitor: vctrl track, column, via3 onto the metal 4 bus | 24 uA | 2 via1, 2 via2, 2 via3 | 0.58, 0.96, 0.96 mA |
| RF-CF divider leg, detp through XR1, XR2 and XM92 | 54 uA | 2 via1 at each resistor end, 0.23 um met1 | 0.58 mA, 0.64 mA |
| far comparator leg through the source resistor and the tail | 20 uA | 2 via1, met1 0.23 um | 0.58 mA, 0.64 mA |
| vss and vdd rails under the rows | 0.25 mA at most | met1 1.0 um | 2.8 mA |
| vss and vdd spines | 0.25 mA at most | met1 1.5 um | 4.2 mA |

## Row and figures

signoff/ota.toml judges the drawn block on the divider ratio of benches/ota_range.sp, the one figure of that bench the drawing moves directly: each leg's resistance, with its end contacts, sets it, and a lost or doubled half of a long leg moves it by more than 0.1. From `signoff sim signoff/ota.toml ota_range --corner CORNER --schematic` (the schematic without its wire estimates) and from `signoff run signoff/ota.toml` on the extraction:

| Corner | Ratio, schematic | Ratio, drawn | RF-CF pole, schematic | RF-CF pole, drawn |
|---|---|---|---|---|
| tt | 0.7321 | 0.7341 | 14.12 MHz | 12.44 MHz |
| ss_cold | 0.7325 | 0.7345 | 10.77 MHz | 9.96 MHz |
| ss_hot | 0.7346 | 0.7364 | 12.17 MHz | 10.73 MHz |
| ff_cold | 0.7286 | 0.7309 | 16.47 MHz | 14.52 MHz |

The drawn divider reads about 0.002 higher, since each long leg now has two pairs of end contacts. The RF-CF pole falls by 8 to 12 %. Extracted, filterp and filtern carry 91 and 83 fF of wiring, 14 fF of it between the two, where the schematic estimated 20 fF on each. The pair's gate tracks run the width of its row, and the pair's gate fingers, the dividers and XC1 and XC2 meet on them through their bus columns.

The bench's timing figures and the tracking transconductance at ss_cold move further, from the wiring on the detector's and the OTA's inner nodes. The note on the detector's wire load gives them at every corner.
