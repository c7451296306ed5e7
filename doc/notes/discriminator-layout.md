# Discriminator layout

The block is mirrored about its vertical centre line, the p side on the left. From the left edge in there is the V1 bias resistor, C1 with its bottom plate (V1) towards the edge, a column that holds the V2 landing and the V2 bias resistor, and then the varactor quad, which straddles the centre line inside one n-well on vctrl. The quad's two rows of gates face a channel between them that carries the V2 tracks. V1 and V2 leave on the top edge, in met3 and met4, and vctrl, vcm1 and vss on the bottom edge. A substrate tap ring on vss runs round the block. The block is 114.36 by 34.90 um, 3991 um2.

## Matching

Each half of C2 is two nf=30 pfets (10.5 um fingers, L = 0.35 um) on opposite corners of a 2 by 2 quad: V2p's on the upper left and lower right, V2n's on the upper right and lower left. Both halves share the quad's centroid, so a linear gradient in either direction moves them alike. A two-finger dummy on vctrl ends each row. The schematic keeps one instance for each half, since LVS merges the parallel devices.

The two C1 capacitors, the two pairs of bias resistors, the landings and the risers are mirror images. The V2 tracks swap over at the centre line, V2p running upper on the left and lower on the right, so each net drops from its own two gate bars to the track beside them and no drop crosses the other net. V2p steps down in met2 and V2n steps over it on a short met3 bridge. That bridge is the one place where the two sides differ.

Extracted (`make layout`, capacitance only), the V2 nodes carry these loads.

| Load on | V2p | V2n |
|---|---|---|
| vctrl | 22.95 fF | 23.10 fF |
| vss | 5.10 fF | 5.18 fF |
| its own V1, beside C1 | 0.27 fF | 0.32 fF |
| vcm1 | 0.14 fF | 0.14 fF |
| the other V2 | 2.01 fF | 2.01 fF |
| as the differential tank sees it | 32.5 fF | 32.8 fF |

That is 12.5 fF above the 20 fF that the schematic estimated, and the two sides differ by 0.3 fF. Most of it is the varactor's own gate periphery, which the estimate did not hold (see Discriminator layout: varactor gates coupled to vctrl). V1 carries 11.8 fF to vss on each side against an estimate of 40 fF.

## N-well

The varactor's n-well on vctrl is 50.36 by 30.90 um, 1556 um2 with 162.5 um of edge. The kit's n-well diode card gives js = 4.21e-18 A/m2 and jsw = 4.94e-18 A/m at 27 C. Even read per square micron and per micron, which is far more than the card says, that is 7.4 fA at 27 C, and some 15 pA at 85 C with Eg = 1.12 eV, well below the 1 nA leakage row. Neither the extraction nor the library that signoff loads has this diode.

## Current paths

The tank nodes carry the C1 current, about 3 mA at 2 GHz, and each half of C2 carries about 3.8 mA at 1.0 pF and the same 0.3 V. We take both as RMS figures, which leaves margin. Metals are held to the RMS figures of the kit's standard-cell technology LEF at 90 C. Vias have only average figures there, so we hold them to those, the stricter choice. The figures come from the script's geometry, with the cuts counted on the GDS.

| Path | Current | Narrowest wire or via | Limit |
|---|---|---|---|
| V1 port to the C1 bottom plate | 3 mA | met3 riser 2.0 um | 29.8 mA |
| C1 top plate over to the landing | 3 mA | met4 2.6 um | 38.7 mA |
| landing down to the V2 track | 3.8 mA | 12 via3, then 12 via2 | 5.8 mA, 5.8 mA |
| V2 track and the V2p step | 3.8 mA | met2 0.8 um | 4.9 mA |
| V2 riser to the port | 3 mA | met4 1.2 um | 17.9 mA |
| track to a device's gate bar | 1.9 mA | 10 via1, met1 2.0 um | 2.9 mA, 12.2 mA |
| gate bar, each side of its drop | 1.0 mA | met1 0.4 um | 2.4 mA |
| V2n bridge | 1.9 mA | 6 via2 at each end, met3 1.0 um | 2.9 mA, 14.9 mA |
| source and drain strips onto the vctrl strap, A to B devices | 1.9 mA a device, 61 uA a strip | 2 via1 a strip, met2 strap 1.0 um | 0.58 mA, 6.1 mA |
| vctrl port, OTA current | 24 uA | 4 via1, 2 via2 | 1.16 mA, 0.96 mA |
| bias resistor heads | under 40 uA | 2 via1 and 2 via2 (and 2 via3 on R2) | 0.58 mA |

## Results

The varactor bench at L error 0, both limiters drawn, on the schematic with its wire estimates (signoff/daufsk.toml, before the estimates came out) and on the extracted block (signoff/discriminator.toml with the limiter added to its cells, so that both limiters are extracted too).

| Corner | Lock point, schematic | Lock point, drawn | Centre at 0 V, schematic | Centre at 0 V, drawn | Centre at VDD, schematic | Centre at VDD, drawn | Tuning gain, schematic | Tuning gain, drawn |
|---|---|---|---|---|---|---|---|---|
| tt | 0.907 V | 0.899 V | 2284.8 MHz | 2248.9 MHz | 1760.0 MHz | 1756.0 MHz | 1140 MHz/V | 1165 MHz/V |
| ss_cold | 1.001 V | 0.995 V | 2159.1 MHz | 2120.2 MHz | 1731.4 MHz | 1727.6 MHz | 1477 MHz/V | 1489 MHz/V |
| ss_hot | 0.784 V | 0.774 V | 2241.1 MHz | 2212.7 MHz | 1735.4 MHz | 1731.5 MHz | 949 MHz/V | 943 MHz/V |
| ff_cold | 1.027 V | 1.021 V | 2310.9 MHz | 2264.3 MHz | 1785.3 MHz | 1781.2 MHz | 1403 MHz/V | 1378 MHz/V |

The lock points move down by 6 to 10 mV. At VDD the centre falls by about 4 MHz, which is the 12.5 fF above the estimate. At 0 V it falls by 28 to 47 MHz, and most of that is the extraction's form of the varactor rather than the wiring (see Discriminator layout: varactor extracted as single fingers).

The block's own row (signoff/discriminator.toml) is the centre at vctrl = 0 with L at +10 %, at least 2016 MHz, so that a start from a discharged filter capacitor moves towards lock. Both columns below use the limiters' schematics, as that configuration does.

| Corner | Schematic with wire estimates | Drawn |
|---|---|---|
| tt | 2184.3 MHz | 2151.5 MHz |
| ss_cold | 2062.9 MHz | 2027.7 MHz |
| ss_hot | 2143.1 MHz | 2116.9 MHz |
| ff_cold | 2207.7 MHz | 2166.0 MHz |

With the drawn limiters as load, the drawn block gives 2020.7 MHz at ss_cold, 4.7 MHz above the tones' RMS frequency, where the schematic gave 2055.1 MHz.
