# Tracking starts late after a slow lock

At ss_cold with L at -10 % the chain locked at 1.27 us, but the coarse detector was still acquiring at 2.0 us, when the PRBS7 began, and it only went to tracking at about 2.65 us. A hand rerun of that sign-off deck, with the detector's average and timer saved, showed why. The average settles like a first-order lag of about 370 ns, so from the 290 mV it holds during acquisition it needs about 0.9 us after the detector crosses zero to come inside the window, and the timer then adds 300 ns. During the first 600 ns of data the OTA ran at 1 V/us, and the ripple rows read 85 mV (PRBS7) and 97.9 mV (PRBS7 and 24 ones), against 100 mV.

The average is now faster while acquiring. A 70 kohm path, switched in by the acquire signal, sits beside each 150 kohm average resistor and brings the average to about 100 ns. Tracking keeps the full 300 ns, so a long run of one tone still cannot trip the leave threshold (ota_range at ss_cold still stays tracking through 24 ones). The same chain case now reads 64.8 mV on both ripple rows. Tracking still begins about 160 ns into the data there, because the lock itself comes late (1.26 us) and the timer's 300 ns follow it.
