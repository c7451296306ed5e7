# Capacitance-only extraction of a drawn block for simulation, parallel fingers merged,
# junction areas shared out among the devices on each node (-d)
#
# Magic's LVS netlist keeps every finger as a device, which made the chain
# transient about three times slower. Merged devices (M=n) simulate at the
# schematic's cost with the same wiring capacitance. The block comes from
# the environment: BLOCK=limiter magic ... layout/extract.tcl
crashbackups stop
drc off
set block $env(BLOCK)
gds read $block.gds
load $block
select top cell
expand

extract do capacitance
extract do coupling
extract do aliases
extract no resistance
extract no length
extract all

ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -d -o $block.spice
quit -noprompt
