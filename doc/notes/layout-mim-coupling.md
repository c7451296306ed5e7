# Capacitance across every MIM in the extraction

The extracted limiter carried 13.4 fF between inp and gatep, beside the 12 by 12 um input MIM that joins them, and the Gilbert cell 6.2 fF beside each 8 by 8 um coupling MIM and 18.0 fF beside each 14 by 14 um load MIM, about 4 % of each capacitor. The MIM model already holds the plate capacitance. In the kit's Magic technology the MIM top plate (capm) does not shield met4 from met3, so the extractor adds the overlap of the top plate's own met4 strap over the bottom plate in parallel. A MIM cell extracted alone shows it: 13.41 fF between the terminals of a lone 12 by 12 um MIM.

layout/extract.tcl now extracts every MIM cell of a block alone as well, and layout/mim_coupling.tcl takes that figure (times the device's multiplier) off the capacitor between the MIM's two nets. Whatever the block's own wiring adds between those nets stays: 0.03 fF beside each limiter input MIM, 0.14 to 0.20 fF beside each Gilbert coupling MIM and 5.7 to 6.5 fF between the Gilbert outputs and vss. A pair left more than 5 % under the lone figure, a MIM size with no lone extraction or a MIM with no capacitor between its nets stops the extraction. The extracted netlist's head lists each change. tests/mim_coupling.test checks the procedures on small netlists in tests/cases.

The blocks' own rows on their extracted netlists (`signoff run signoff/limiter.toml` and `signoff/gilbert.toml`, before and after this change alone, same geometry):

| Row | Before | After |
|---|---|---|
| limiting_ratio, worst corner ss_hot | 0.8407 | 0.8391 |
| limiting_lag, worst corner ff_cold | 4.157 deg | 4.119 deg |
| offset_at_lock, range over the four corners | -0.338 to 0.558 mV | -0.331 to 0.572 mV |
| limiter wiring capacitance | 362.3 fF | 335.5 fF |
| Gilbert wiring capacitance | 252.6 fF | 191.6 fF |
