# Limiter coupling capacitors too close

The two 12 by 12 um input MIMs were first placed 1.0 um apart, mirrored about the pair row's centre line. Magic's full DRC reported capm.11: a MIM must be 1.34 um from unrelated metal 3, and each capacitor's bottom plate is metal 3 of the other net. They are now 1.4 um apart, still mirrored, and both gate tracks still reach their own plate.
