# OTA layout: the coarse detector and the output node slow down on their wiring

The schematic of the OTA carried estimated wire loads of 10 to 30 fF on eight nets. The drawn block, extracted by `make layout LAYOUTS=ota` (capacitance only), carries 60 to 110 fF on most of its logic nodes, about 175 fF on each of averagep and averagen, 85 fF on the mirror node and 80 fF on drive. Most nets that appear in more than one row climb a bus column and run a track the width of each row they serve, and the tracks sit 0.16 um apart.

## What we changed

In the first drawing a far step took 94 to 128 ns longer than in the schematic to bring the loop back to acquisition, and a quiet input 102 to 178 ns longer to hand it over to tracking again, over the four corners. Hand runs of the ss_hot and ss_cold decks on the schematic, with capacitors added inside the OTA, showed where it went. At ss_hot, 70 fF on each comparator output, load node and inverted output added 36 ns to the time from a far step to acquisition and 86 ns to the handover, 120 fF on each average added 16 and 31 ns, and 80 fF on each logic node of the timer and the start-up hold added 35 ns to the start-up release. At ss_cold, 80 fF on drive alone took the tracking transconductance that the bench reads from 49.5 to 10.1 uS, while 85 fF on the mirror node took it to 44.4 uS.

So we made four changes, each checked on a fresh extraction.

| Change | Before | After |
|---|---|---|
| averagep and averagen on tracks and columns apart, nbias and static nets between them | 58.8 fF between them | 11.2 fF |
| an empty track between the pair's two gate tracks | 23 fF between filterp and filtern | 15 fF |
| comparators and loads on a common pitch, each comparator's load and output nodes on short columns of their own | 51 to 91 fF on each output | 17 to 21 fF |
| the pair moved next to the mirror and tail rows and below the dividers, drive and mirror on tracks and columns apart | 98 fF on mirror, 99 fF on drive, 20.7 fF between them | 85 fF, 80 fF and 3.0 fF |

A wider track pitch helped little. At 1.0 um instead of 0.8 um the averages carried 165 fF instead of 180 fF, and the block grew by 13 %, so we kept 0.8 um.

## What remains

From `signoff sim signoff/ota.toml ota_range --corner CORNER --schematic` (the schematic without its wire estimates) and from `signoff run signoff/ota.toml` on the extraction at this revision:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Start-up release, schematic / drawn | 52.8 / 99.5 ns | 163.4 / 240.1 ns | 130.1 / 192.6 ns | 14.4 / 49.2 ns |
| Release to tracking | 200.1 / 204.0 ns | 233.4 / 283.7 ns | 218.8 / 244.7 ns | 180.2 / 171.2 ns |
| Far step to acquisition | 347.8 / 408.7 ns | 371.2 / 442.4 ns | 439.5 / 510.9 ns | 235.9 / 282.2 ns |
| Quiet input to tracking again | 465.7 / 550.4 ns | 587.8 / 718.0 ns | 568.6 / 672.0 ns | 383.1 / 454.6 ns |
| Tracking transconductance | 69.6 / 69.2 uS | 49.5 / 15.2 uS | 56.7 / 56.5 uS | 87.2 / 102.4 uS |
| OTA phase at 1 MHz | -8.7 / -10.2 deg | -17.7 / -26.8 deg | -9.4 / -10.7 deg | -7.2 / -8.1 deg |

The window thresholds move by less than 0.5 % and the far thresholds by at most 1.2 %. The slews in acquisition are within 1.5 %.

The averaging and timer capacitors are fixed by the schematic, so the drawing cannot take these delays back by resizing. At ss_cold the filter switch sits near threshold, and drive's 80 fF sits behind its resistance. Once the RF-CF's share is taken out, the OTA's own lag at 1 MHz grows from 12 to 21 degrees, as if its output pole moved from about 4.5 to 2.6 MHz. The bench reads the tracking transconductance 89 ns after a step, before that pole has settled, which is why it reads 15 uS. Whether the chain's lock, handover and loop rows keep their margins needs the chain and the loop bench on the extracted OTA.
