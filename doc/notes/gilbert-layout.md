# Gilbert cell layout

The two half-current cells share one core: a tail row, the lower pairs and the upper quads in ABBA rows on a 1 um pitch, with cell a's bias resistors, coupling MIMs and load MIM in the side column on the left and cell b's mirrored on the right. The loads sit above the core under the vdd rail. The block is 53.97 by 52.16 um, 2815 um2.

## Matching

The two tails are one nf=20 row whose drain strips go to taila and tailb in the order A B B A A B B A A B, with a dummy at each end. Their centroids are 0.3 um apart, where two side-by-side nf=10 devices had them 8.6 um apart. An odd number of strips a tail leaves that residue.

Each load is two 5.5 um segments in series, and the four segments form a cross-coupled quad: outp's lower segment and outn's upper one on cell a's side, the mirror on cell b's. Both loads share one centroid, where side by side they sat 7.2 um apart. The outp link between its two segments runs on met2 and the outn link crosses it on met3. The quad needs two rows of segments, which made the block 5.16 um taller.

The lo and rf tracks run lop, lon, vss, rfp, rfn, with a vss track outside each pair too, 0.15 um apart, and all four run as far as the far side's lower coupling capacitor. Extracted, lon carries 0.17 fF to rfp where it carried 1.63 fF, and the sum of the lo wires sits 1.2 fF under the sum of the rf wires (1.15 fF before). The lower coupling capacitor's top plate still goes round the outside of the upper one, so each lower track carries some 1.3 to 1.5 fF more than the upper one of its pair.

## Current paths

Each tail carries 0.5 mA and each load 0.5 mA. Figures come from the script's geometry, against the average-current figures of the kit's standard-cell technology LEF at 90 C.

| Path | Current | Narrowest wire or via | Limit |
|---|---|---|---|
| tail drains onto their met2 track | 0.5 mA | 5 via1 | 1.45 mA |
| tail track to the side column's met1 and up to the tail track | 0.5 mA | 4 via1 at each end, met1 0.6 um | 1.16 mA, 1.68 mA |
| lower finger, one of four a device | 62 uA average, 125 uA while fully switched | 1 via1 | 0.29 mA |
| upper finger, one of two a device | 62 uA average, 250 uA while fully switched | 1 via1 | 0.29 mA |
| output track to the side column | 0.5 mA | 4 via1 | 1.16 mA |
| load links between segments | 0.5 mA | 4 via1, 4 via2 | 1.16 mA, 1.92 mA |
| tail sources to vss track and spines | 1.0 mA | 22 via1, then 4 via1 at each spine | 6.4 mA, 2.3 mA |

The fingers' single cuts carry at most 43 % of their figure on average. Each device has two to four fingers in parallel, so no one cut carries a device alone.
