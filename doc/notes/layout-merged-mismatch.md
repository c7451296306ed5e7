# Merged fingers carried one finger's mismatch

The extraction merges parallel fingers into one instance with M=N, and N is fractional where fingers of other widths joined them. The kit's transistor cards draw one mismatch sample an instance and size it by sqrt(l*w*mult), where w is one finger's width and mult defaults to 1. A merged device therefore carried the mismatch of a single finger on all its fingers at once. The OTA's input pair, drawn as 10 um fingers with M=8, had its threshold mismatch overstated by sqrt(8), about 2.8 times what the schematic's one instance of 80 um gives.

layout/merged_devices.tcl now adds mult=N to every merged transistor after extraction, which sizes the sample by the whole device's area and leaves the current alone (M=4 with mult=4 gives the same drain current as M=4 in a hand run). `make layout` reports 16, 16, 3, 15, 13 and 7 merged transistors for the limiter, Gilbert cell, discriminator, OTA, slicer and bias. tests/merged_devices.test checks the step on a small netlist. The fingers of one merged device still share one sample, where in silicon each finger varies on its own. For a device of N equal fingers that gives the same spread of the device's mean, which is what the offset bench reads.
