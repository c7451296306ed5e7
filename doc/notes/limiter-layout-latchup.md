# Limiter nfets too far from a substrate tap

With only the guard ring around the block, Magic's full DRC flagged 136 areas of n diffusion under LU.2 (n diffusion must be within 15 um of a p tap). The block is 69 by 46 um, so the middle of the pair and cascode rows and the top of the tails sat up to about 25 um from the ring.

Each vss rail between stage columns now carries a p tap strip under 1 um of metal 1, from the bottom rail up to the top of the cascode row, and so does the rail left of stage 1. Every nfet is then within about 7.5 um of a tap, and the strips also tie the dummies' vss rails to the substrate directly. The strips sit under the channel wires, which are on metal 2 and 3.
