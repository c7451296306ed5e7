# Shared steering node shorted the mirror to the output

In the second steered OTA the two side switches (from the mirror's diode, gate `abovenear`, and from the output, gate `belownear`) met at one node above the switch that enabled steering. While the supply ramps and during the start-up hold, the comparators have no headroom and both read outside, so both side switches were on and joined the mirror's diode to the OTA output through that node. The diode then pulled vctrl up at about 4.6 V/us before the hold released (0.26 V at 0.2 us at ss_cold, against 0.017 V on d3efcaf), and the lock times of that run were better than the circuit deserved wherever the lock point sat above the start.

Each side now has its own enabling switch, so with steering off neither side conducts, whatever the comparators read.
