# Limiter load resistors extracted as generic poly

The first LVS of the drawn limiter (`signoff extract signoff/limiter.toml limiter`) found eight res_generic_po in the layout where the schematic has res_high_po. The GDS held the poly, the resistor marker and psdm of every res_high_po cell, but no RPM implant (86/20) inside them, and Magic reads poly without RPM back as the generic resistor.

The layout script had run Magic's full DRC before `gds write`. Selecting the drc(full) style also switches the CIF output style away from gdsii, and that style does not make RPM. The script now writes the GDS first and runs the DRC check after it, and LVS matches.
