# Planted OTA faults once the OTA is drawn

Four planted faults edited spice/ota.spice alone: the open mirror, the wide tracking tail, the switch logic on hold and the RF-CF capacitors at 123 um. Once the chain's configuration simulates the OTA from its extraction, an edit to the schematic no longer reaches any run of signoff/daufsk.toml, so none of them would have been caught there.

The first three now edit the schematic and layout/ota.tcl alike, as a design slip would, and are rebuilt with `make layout` before the run. On the drawn OTA at tt (`signoff sim signoff/daufsk.toml hold_leak`), the open mirror gives an acquisition current of -1.6 uA against at least 18 uA, and the switch logic on hold gives 24.9 uA of leakage against at most 1 nA. In the drawn rows the switch logic's slip also leaves the inverted copy's gate track with no gate on it, which the script refuses, so that patch drops the track too.

The RF-CF capacitors cannot be drawn at 123 um: the kit's MIM generator draws at most 30 um on a side and says nothing when asked for more, so the OTA script now stops on a larger plate. The slip can only stand in the schematic, where the OTA's own LVS catches it, and the fault moved to signoff/ota.toml with `fails = "lvs"`. The drawn loop also tolerates the nearest slip that can be drawn. With the four RF-CF resistors typed ten times too long in both views, which lowers the pole tenfold as the capacitors did, the loop bench at tt reads 46.3 degrees against 45 (78.7 degrees without the slip). The own row loop_phase_margin_typical stays as one loop run at the typical corner.
