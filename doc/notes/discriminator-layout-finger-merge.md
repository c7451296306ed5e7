# Discriminator layout: varactor extracted as single fingers

With the block drawn, the varactor bench put the centre at vctrl = 0 some 28 to 47 MHz lower than the schematic did, while at VDD it fell by only 4 MHz. The wiring adds 12.5 fF to each V2 node above the schematic's estimate, which accounts for the 4 MHz at VDD and about 7 to 10 MHz at 0 V. The rest is the device's form. The extraction merges parallel fingers, so each half of C2 becomes 60 devices of w = 10.5 um with m = 60, where the schematic has one device of W = 630 um with nf = 60. The kit's pfet card does not treat the two alike near flat band.

We checked this on the schematic alone, in hand runs of the varactor bench (build/discriminator-layout/hand-*). Writing each half as w = 10.5 m = 60 moved the centre at 0 V from 2309.4 to 2280.3 MHz at tt with L error 0 and the limiters as schematics, and from 2055.1 to 2027.4 MHz at ss_cold with L at +10 %, the wire estimates kept and the limiters drawn. The centre at VDD stayed within 0.1 MHz, and the lock point moved by -2.5 and -4.8 mV. Giving the nf = 60 device the extraction's junction areas changed nothing, as the junctions sit between vctrl and vctrl. We have not traced which part of the card does it. Its corner shift of the threshold, for one, scales with the instance's w, which is 630 um in one form and 10.5 um in the other.

The block's own row, the centre at 0 V with L at +10 %, is 2027.7 MHz at ss_cold on the extracted block (limiters as schematics) against 2016 MHz, and 2020.7 MHz with the drawn limiters as load. So the margin that a start from a discharged filter capacitor has left is now mostly a question of which form is right. We have not changed the extraction or the schematic, since neither belongs to the block.
