# Bias layout

The bias block is three rows on the left, its two 10 by 10 um MIMs, XC1 on vcmi and XC2 on vbl, stacked right of the nfet row, and its two 30 by 30 um MIMs, XC0 on nbias and XC3 on vcas, stacked in a column on the right. The rows follow the slicer's scheme. Gate contacts are on the bottom only, gates drop into a channel of metal 2 tracks below each row, sources and drains rise into a channel above it, each net has one track in each channel, and metal 3 risers join the channels. The bottom row holds the nfets, the middle row the pfet mirror and the power-down pfets in one n-well tapped above its channel, and the top row the resistors as bars on a 0.83 um pitch with their lower heads dropping into a channel of their own. Each MIM's bottom plate is on vss and reaches the substrate ring, and each top plate faces left and reaches its riser on metal 4. The block is 66.4 by 65.0 um, 4316 um2, and the four MIMs take 2000 um2 of it.

Every port leaves on the left edge in metal 2, vss on the ring.

## Matching

| Group | Arrangement | Why |
|---|---|---|
| Master diode XM0 and its copy XM1 | side by side, nf=2 each, a dummy at each end | both see the same neighbours and gradient, so XM1 copies ibias into the pfet reference |
| pfet mirror XM2, XM3, XM4 | halves of nf=2 in the order XM3 XM2 XM4 XM4 XM2 XM3, a dummy at each end, one gate bar under all six | all three share one centroid, so the two legs carry the reference current through a linear gradient |
| Reference legs XM5, XM6 | side by side | the vcmi and vbl legs track |
| XR2, XR4 | neighbouring bars | the two reference levels track |
| XR5, XR6 | bars 0 to 9 and 10 to 19 of one array, in one meander and one orientation, vcm1 the bottom link between them | their ratio sets vcm1 at half the supply |

XR0 is two 10 um bars and XR5 and XR6 ten each, joined head to head on metal 1. signoff's LVS merges them back to the schematic's lengths, so the schematic keeps one device each.

## Current paths

The block draws about 0.16 mA from its vdd port, 50 uA in each of the reference leg and the two mirror legs and about 8 uA through the vcm1 divider at tt. ibias brings its own 50 uA in on its port, and all of it leaves through vss. Figures come from the script's geometry, against the average-current figures of the kit's standard-cell technology LEF at 90 C. Every via on these paths has at least two cuts.

| Path | Current | Narrowest wire or via | Limit |
|---|---|---|---|
| vdd track to the pfet sources | 0.16 mA | met2 0.64 um, 2 via1 on each strip | 1.8 mA, 0.58 mA |
| mirror legs, drain strip of each half | 25 uA | met1 0.23 um, 2 via1 | 0.64 mA, 0.58 mA |
| leg tracks and risers (pref, ncmi, nbl) | 50 uA | met3 0.4 um, 2 via2 | 2.7 mA, 0.96 mA |
| ibias from its port to XM0 | 50 uA | met2 0.64 um, 2 via2, 2 via1 | 1.8 mA, 0.96 mA, 0.58 mA |
| XR1 and XR3 heads to vss | 50 uA | met1 0.25 um, 2 via1 | 0.7 mA, 0.58 mA |
| vcm1 divider | about 8 uA | met1 0.25 um links, 2 via1 | 0.7 mA, 0.58 mA |
| vss tracks to the ring, nfet row and resistor tops | 0.1 mA each | met2 0.64 um, 2 via1 | 1.8 mA, 0.58 mA |

The busiest, each vss track's landing on the ring, runs at about a sixth of its figure.

## Results

The row is the bench's supply current, ibias's 50 uA included, with en high, on benches/bias.sp (`signoff run signoff/bias.toml`), limit -0.25 to -0.15 mA as the bench prints it (current into the supply). The drawn block carries 201 fF of wiring in all.

| Corner | Schematic | Drawn | vcm1, schematic | vcm1, drawn |
|---|---|---|---|---|
| tt | -0.2027 mA | -0.2021 mA | 0.854 V | 0.857 V |
| ss_cold | -0.1908 mA | -0.1902 mA | 0.757 V | 0.761 V |
| ss_hot | -0.1973 mA | -0.1968 mA | 0.761 V | 0.765 V |
| ff_cold | -0.2080 mA | -0.2071 mA | 0.947 V | 0.951 V |

The drawn divider is twenty 10 um bars where the schematic has two 100 um resistors, and the model adds its end resistance at every bar. The divider draws a little less, and vcm1 sits 4 mV nearer half the supply, since the switches at its ends then take a smaller share.
