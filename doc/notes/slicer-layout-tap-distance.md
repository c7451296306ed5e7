# Slicer second pair too far from a substrate tap

Moving the output nfets into the top row made the block 31.5 um wide, and the ring's right side moved out with it. Magic's full DRC then flagged LU.2 (n diffusion more than 15 um from a p tap) on the second pair's far dummy, whose diffusion at x = 15.5 to 16 um sat 14.5 to 15 um from the left side of the ring and further from the right.

A 1 um tap strip now stands right of the second pair, from the pair row's gate channel up to the vss track above it, and lands on that track with two via1 cuts.
