# Extracted netlists with one device a finger

Once the limiter was drawn, the chain ran on Magic's LVS extraction of it, in which every finger of every generator instance is a device of its own. The two limiters alone became about 340 MOSFETs, the chain about 400 instead of 116, and chain runs at ss_cold did not finish within their 20 minutes.

We now extract each drawn block for simulation ourselves, with `layout/extract.tcl` run by `make layout`. It extracts capacitance only, merges parallel devices with equal terminals into one device with M=n (`ext2spice merge aggressive`), and signoff simulates that netlist through the `extracted` key of each configuration. The limiter goes from 172 devices to 32 and the Gilbert cell to 40, and the wiring capacitance is the same as in Magic's own extraction (358.5 against 357.7 fF for the limiter). A 300 ns piece of the chain at tt took 70 s on the merged netlist against 66 s on the schematic.

The first merged netlist lost the limiter's limiting: 0.66 of full output at ss_hot instead of 0.84. Magic gives a node's whole junction area to one device on that node and leaves the others at zero, and the zeros were then filled with the node's area on devices that M multiplies, so the stage nodes carried several times their real junction capacitance. With `ext2spice -d` the areas are shared out among the devices on each node, and the drawn limiter reads 0.860, 0.930, 0.841 and 0.879 at tt, ss_cold, ss_hot and ff_cold, as it did on Magic's unmerged netlist.
