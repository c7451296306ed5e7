# A run of 31 ones came within reach of the leave threshold

The leave threshold of the coarse detector is a level on the tracking average, so a long run of one tone looks like detuning to it. With the 300 ns average, the ota_range testbench at ff_cold put the average of 31 ones (155 ns at 0.39 V on the detector) at 181 mV against a leave threshold of 173 mV. Only the comparator's own delay kept it tracking. In a chain run at ss_cold with L at -10 %, a run of 100 ones had tripped the threshold after 63 ones, and the loop then pulled the centre onto the ones tone, gave 13 bit errors in a row and stayed acquiring through the PRBS7 after it with 160 mV of ripple.

The tracking average is now 600 ns (XR5 and XR6 at 300 kohm). While acquiring, the 57 kohm path beside them keeps the average near 100 ns, so the handover to tracking after lock does not slow down. The 31 ones now reach the following averages, all referred to the detector:

| Corner | Average of 31 ones | Leave threshold | vctrl moved by the run |
|---|---|---|---|
| ss_cold | 73 mV | 187 mV | 36 mV |
| ff_cold | 105 mV | 173 mV | 53 mV |
| ff, 1.98 V, 85 C | 100 mV | 191 mV | 55 mV |

The figures are `run31_average_mv`, `leave_pos_mv` and `run31_mv` of `signoff sim signoff/daufsk.toml ota_range --corner CORNER` on the schematic (ff at 85 C with `--at temp=85`). A run still moves vctrl at the tracking slew, 0.24 to 0.37 V/us, so beyond some length the ripple limit is reached before the leave threshold. The longest run that daufsk tolerates, 32 bits of either tone, is measured in the chain by `make run-length` and kept in the note on the longest run of one tone.
