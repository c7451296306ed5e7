# Detector swing over the passives

The Gilbert cell's output swing is its tail current times its load. The tail mirrors the bench's 50 uA bias current, and the loads are res_high_po, whose sheet resistance is 325 ohm/sq at nominal, 370 at the high corner and 277 at the low one (the kit's card). So at low R the detector swings about 0.75 of what it swings at high R, before any loss in the limiters. Hot and at low R the limiters lose gain as well, and the Gilbert's upper quad is no longer fully switched.

The table gives, at every crossing of `make crossings`, the Gilbert cell's output with ideal limited drive 50 degrees either side of quadrature (the gilbert bench, `det_40_mv`), the limiter's output at 34 and 62 mV at 1.75 GHz (the limiter bench) and the chain's eye (`make crossings-chain`, L at -10 % from 0 V and +10 % from VDD). The block benches ran on revision d2e7370 and the chain on 98f147e, whose front ends are the same as d3efcaf's, with the limiter and the Gilbert cell extracted. The eye before is the same chain run on revision d3efcaf, whose OTA pair was W=20 L=4 with RF-CF dividers of 15 and 45 kohm, where it was run. The halved dividers load the Gilbert cell with 60 uA more, which takes 4 to 6 % off the eye, less at ff, 1.62 V, 85 C, where the limiters fall short.

| Crossing | Gilbert, ideal drive | Limiter at 34 and 62 mV | Eye, from 0 V and from VDD | Eye before, from 0 V |
|---|---|---|---|---|
| ss_cold_high_vdd | 426 mV | 648 and 672 mV | 778 and 766 mV | |
| ff_cold_high_rc | 409 mV | 597 and 636 mV | 746 and 727 mV | |
| tt_high_rc | 408 mV | 567 and 617 mV | 732 and 720 mV | |
| sf_cold_low_vdd | 362 mV | 506 and 539 mV | 630 and 608 mV | 668 mV |
| fs_cold_low_vdd | 365 mV | 511 and 551 mV | 633 and 609 mV | 666 mV |
| sf_hot_high_vdd | 357 mV | 456 and 517 mV | 604 and 589 mV | 635 mV |
| fs_hot_high_vdd | 356 mV | 449 and 522 mV | 579 and 567 mV | 605 mV |
| ss_cold_low_rc | 314 mV | 414 and 452 mV | 525 and 507 mV | |
| tt_low_rc | 305 mV | 376 and 432 mV | 474 and 469 mV | |
| ss_hot_low_rc | 301 mV | 333 and 404 mV | 385 and 392 mV | 403 mV |
| ff_hot | 298 mV | 274 and 381 mV | 313 and 325 mV | |
| ff_hot_low_vdd | 289 mV | 234 and 344 mV | 229 and 252 mV | 230 mV |

The Gilbert cell's own swing follows R as the card says (289 to 314 mV at low R against 408 to 426 mV at high R, a ratio of 0.73). The eye falls further than that only where the limiter also falls short, hot and at low R, and the weakest eye, 229 mV at ff, 1.62 V, 85 C, is nearly three times the 80 mV limit.

Nothing within the specification's bias scheme keeps the swing at low R. Every tail mirrors ibias and no block is self-biased, so no current can rise as R falls. A larger load or a larger tail raises the swing at every corner, and it also lowers the Gilbert cell's output common mode (now about VDD - 0.3 V) by the same factor. At ss_cold that common mode is what keeps the upper quad, driven by the limiters at about VDD - 0.2 V, out of triode, and it sets the OTA's and the slicer's input level. A load that does not follow the poly (a pfet in triode) would trade R's spread for the pfet's, move the output pole and add the largest mismatch term of the centre error to a device that matches worse. So the Gilbert cell and the limiter stay as drawn, the eye at the crossings stays as it is, and the limiter's shortfall stays listed in `signoff/pending`.
