# V1 bias resistors sit in the discriminator

The top-level ports bias inp and inn to vcm1 through poly resistors, and the top level holds nothing but the blocks, so those resistors need a block. Both limiters are MIM-coupled, so no limiter can set the level of V1, and the bias cell does not see inp and inn. We put the two 10 kohm res_high_po resistors in the discriminator, next to C1, and gave it a vcm1 port: `v1p v1n v2p v2n vctrl vcm1 vss`. With the bench's 20 pF coupling capacitors the input high-pass corner is near 0.8 MHz.
