# Slicer: rising and falling delays differ

With a plain first inverter (pfet twice the nfet), the slicer bench showed the single one in the 1010 run 71 ps longer than the 5 ns bit at tt and 95 ps longer at ff_cold, both at 80 mV. Rising data came through about 70 ps faster than falling data.

The mirror stage output swings from close to VDD down to about its tail node, 0.2 to 0.5 V, and not to ground. A trip point near VDD/2 therefore sits closer to the top of that swing, so the output reaches it sooner on a rising edge. Widening the first inverter's pfet to 6 um moves the trip point toward the middle of the swing. The error is now between -36 and +41 ps over the corners, less than 1 % of a bit.
