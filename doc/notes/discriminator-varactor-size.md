# Varactor C-V turns back up below 0.7 V

The pfet_01v8 varactor (gate on V2 at 0 V, channel and well on vctrl) does not have its least capacitance at vctrl = 0. At 0 V the gate sits near flat band, and the capacitance there is about as large as in inversion at 1.3 V. It falls to a minimum near 0.65 V and only then rises along the inversion edge. With the first size, 320 um2 at L=1, the varactor bench gave a centre of only 1899 MHz at vctrl = 0 at ss_cold with L at +10 %. A loop started from a discharged filter capacitor would then see a centre that is too low, drive vctrl down and stay at the bottom rail.

We cut the varactor to 220 um2 (W=220, L=1, 22 fingers). The varactor bench now gives a centre above 2.016 GHz at vctrl = 0 in every case (2056 MHz at ss_cold, L +10 %, is the lowest), so a start from 0 V always moves up towards the inversion edge. The lock points lie between 0.81 and 1.24 V and the tuning gain at lock between 650 and 1750 MHz/V. The smallest gain, at ff_cold with L at -10 %, sits near the top of the C-V curve and only just clears 600 MHz/V.
