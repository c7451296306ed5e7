# Coarse detector starts in tracking in a DC operating point

The first chain run at ss_cold with L at +10 % locked only at 1.68 us and was still acquiring when the PRBS7 began, so its ripple was 86 mV. The DC operating point has no RF, so the 300 ns average sits at zero, the timer is discharged and the coarse detector starts in tracking. It only went to acquisition once the average passed the 190 mV leave threshold, about 500 ns into the run, after creeping at 0.24 V/us.

On a real power-up the far comparators' outputs follow the rising supply low, so their pfets hold the timer at vdd and the block comes up acquiring. The chain bench now starts the timer at vdd with `.ic`, next to the discharged filter capacitor, to represent that. A supply-ramp bench that shows the start without an initial condition has not been run.
