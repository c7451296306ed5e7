# Limiter stage 1 tail in triode

With vcmi from the bias cell (0.97 V at tt, 1.00 V at ss_hot) the stage 1 tail sat at about 0.17 to 0.19 V drain-source, below its saturation voltage, and stage 1 carried less current than stages 2 and 3. The limiter bench at tt showed 3.19x for stage 1 against 3.35x for stage 2. The cause is the body effect on the input pair, whose Vgs is about 0.8 V at L=0.15.

The fix is a higher vcmi, about 1.2 to 1.25 V at tt, ss_cold and ss_hot. The bias cell's vcmi leg now has a wider replica device and a larger source resistor, and gives 1.21 V at tt, 1.27 V at ss_cold and ss_hot and 1.15 V at ff_cold (bias bench). The limiter bench then gives 3.35x for stage 1 at tt and 3.36x at ss_hot.
