# Tracking starts late after a slow lock

At ss_cold with L at -10 % the chain locked at 1.27 us, but the coarse detector was still acquiring at 2.0 us, when the PRBS7 began, and it only went to tracking at about 2.65 us. A hand rerun of that sign-off deck, with the detector's average and timer saved, showed why. The average settles like a first-order lag of about 370 ns, so from the 290 mV it holds during acquisition it needs about 0.9 us after the detector crosses zero to come inside the window, and the timer then adds 300 ns. During those first 600 ns of data the OTA runs at 1 V/us, and the ripple rows read 85 mV (PRBS7) and 97.9 mV (PRBS7 and 24 ones), against 100 mV.

This is not fixed yet. A shorter average or timer would end acquisition sooner, but then a run of 24 ones could lift the average over the leave threshold, which is the case the hysteresis was added for.
