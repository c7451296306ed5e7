# Gilbert layout: fingers too far from a substrate tap

The first drawn Gilbert cell had a single substrate tap, the ring around the block. Magic's full rules failed it on LU.2 (n-diffusion more than 15 um from a p-tap) for 72 places in the middle of the pair and quad rows, which sit about 18 um from the ring at the sides and 15 to 25 um from it at the bottom.

A tap strip now runs under each of the two vss spines beside the core, so the middle fingers are about 10.5 um from one. The spines already carry the tail current down to the ring, so the taps cost no area.
