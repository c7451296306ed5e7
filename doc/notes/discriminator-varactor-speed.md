# Varactor channel too slow at 2 GHz

The first varactor was a pfet_01v8 with L = 1 um, tuned on its inversion edge where the channel charge is small. The channel's time constant there is about L^2/(12 mu Vov), near 100 ps at 0.1 V of overdrive, so omega tau is close to 1 at 2 GHz. The kit's cards are quasi-static (acnqsmod = trnqsmod = 0) and hide this. With NQS switched on in a copy of the card (`make varactor-nqs`, an estimate, since the cards were not fitted that way) the lock points of the L = 1 device rose by 0.2 to 0.26 V, and at ss with low R and C, L at -10 %, the tuning gain fell from 577 to 231 MHz/V.

We shortened the channel to L = 0.35 um and kept the gate area at 220 um2 (W = 630 um in 60 fingers). The delay scales with L^2, so it is about an eighth of what it was. The shift that NQS gives is now 0.03 to 0.08 V, and the tuning gain with NQS stays above 790 MHz/V at the locked corners.

| Corner, L error | Lock point, kit card | Lock point, NQS | Tuning gain, kit card | Tuning gain, NQS |
|---|---|---|---|---|
| tt, 0 | 0.913 V | 0.961 V | 1151 MHz/V | 1213 MHz/V |
| ss_cold, -10 % | 1.081 V | 1.122 V | 1182 MHz/V | 1199 MHz/V |
| ss_cold, +10 % | 0.942 V | 1.007 V | 1457 MHz/V | 1865 MHz/V |
| ss_hot, -10 % | 0.910 V | 0.954 V | 789 MHz/V | 798 MHz/V |
| ss_hot, +10 % | 0.691 V | 0.772 V | 900 MHz/V | 1209 MHz/V |
| ff_cold, -10 % | 1.125 V | 1.159 V | 837 MHz/V | 826 MHz/V |
| ff_cold, +10 % | 0.970 V | 1.020 V | 1630 MHz/V | 1894 MHz/V |

These come from `make varactor-nqs` on the schematic of the discriminator, with both limiters as schematics for load. The centre at vctrl = 0 is still above 2.016 GHz everywhere, lowest at ss_cold with L at +10 % (2063 MHz), so a start from a discharged filter capacitor moves up towards lock.

The top of the C-V curve is still short of 600 MHz/V where the tank needs the most C2, which is low capacitance, hot and L at -10 %. At ff, 85 C the gain is 566 MHz/V with the kit's card and 497 MHz/V with NQS, and at ss, 85 C with low R and C it is 566 MHz/V. Three other sizes were tried on the same bench, and none clears both ends:

| Varactor | ff, 85 C, L -10 %: gain, kit / NQS | Cost elsewhere |
|---|---|---|
| L = 0.5, W = 440 | not run at 85 C; ff_cold 711 / 555 MHz/V | NQS shift 0.06 to 0.1 V |
| L = 0.25, W = 880 | 616 / 589 MHz/V | ss_hot, L +10 % locks at 0.56 V, at the OTA's output floor |
| L = 0.25, W = 800 | 369 / 342 MHz/V | lock moves onto the flat top |
| L = 0.3, W = 700 | 476 / 409 MHz/V | as above |

More area lowers the lock point at the top corner but also raises C2 at vctrl = 0, and the centre there at ss_cold with L at +10 % is only 47 MHz above 2.016 GHz. The shortfall is listed in `signoff/pending` as an own budget, and the chain runs at that crossing show what it costs.
