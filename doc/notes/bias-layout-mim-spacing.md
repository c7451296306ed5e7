# Bias MIMs too close to each other's bottom plate

The first drawn bias block put the MIM column's left edge at x = 31.0 um, so XC3's top plate began at 31.2 um, 0.84 um right of XC2's bottom plate, which ends at 30.36 um. Magic's full DRC reported capm.11 (a MIM must be 1.34 um from unrelated metal 3) in ten boxes along XC3's left edge from y = 58.7 um up, where XC2 stands beside it. XC2's bottom plate is vss and XC3's top plate is vcas.

We moved the column 0.8 um to the right. The small MIMs have since moved beside the nfet row, and the column starts so that 1.44 um separate their bottom plates from the large MIMs' top plates.
