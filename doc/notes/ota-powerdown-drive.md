# Power-down leakage from the OTA's floating output

The first clean-clone run with all six blocks drawn (`.ci/run` at fa47a2a) read 0.87 to 1.43 nA of leakage into vctrl in power-down against at most 1 nA, at ss_cold as at ss_hot, where the schematic had read 0.0024 nA. A current that does not move with temperature is no junction leakage. Over a longer power-down at tt it fell from 1.19 nA at 1 us to 0.61, 0.36 and 0.22 nA at 2, 3 and 4 us, and drive, the OTA's output behind the open switch, fell from 1.50 to 1.35 V over the same time. With the mirror off, the pair's tail off and the switch open, nothing held drive in power-down, and the drawn switch puts 10.5 fF of wiring between drive and vctrl, which carried drive's drift into the node as a displacement current.

The OTA now holds drive at vdd in power-down with a pfet like the mirror's (XM98, W=0.84 L=0.5, off and leaking pA while the OTA runs). On the drawn OTA at ss_hot the leakage is 0.061 nA, the step when en falls 0.82 mV against at most 5 mV, and the hold bench's figures are unchanged in kind (0.0006 nA of hold leakage, 23.6 uA of acquisition current).
