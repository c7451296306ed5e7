# Discriminator layout: varactor gates coupled to vctrl

The first drawn varactor used the generator's default of contacts and metal1 over the whole length of every source and drain strip. Extracted, each V2 node carried 48.1 fF to vctrl, 5 fF to vss and 3.4 fF to the other V2, against the 20 fF that the schematic had estimated for the whole node. The varactor has 120 fingers of 10.5 um on each side, and each strip's local interconnect and metal1 run beside the gate poly for their whole length. The coupling is in parallel with C2 and lowers the centre frequency.

The contacts now cover the middle 30 % of each finger and metal1 the middle 10 %, and a met2 strap across each row picks the strips up there. The coupling to vctrl fell to 28.8 fF at 40 % contact cover, 22.1 fF at 20 % and 23.0 fF at 30 % with the shorter metal1. Running the figures back to zero cover leaves about 15 fF, which is the gate contact heads and gate bars of the 120 fingers and does not depend on the strips. We kept 30 %, since the uncontacted ends of each strip feed their share of the channel through the bare p+ diffusion.

The V2 tracks then crossed each other's drops and ran beside the other net's gate bars, which gave 2.9 fF between V2p and V2n even with the tracks 2 um apart. They now swap over at the centre line, so that each runs only beside its own bars, and the coupling is 2.0 fF. Each V2 node now carries 32.5 fF as the differential tank sees it, 12.5 fF above the estimate. At VDD that lowers the centre by about 4 MHz.
