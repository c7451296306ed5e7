# Capacitance-only extraction of a drawn block for simulation, parallel fingers merged,
# junction areas shared out among the devices on each node (-d)
#
# Magic's LVS netlist keeps every finger as a device, which made the chain
# transient about three times slower. Merged devices (M=n) simulate at the
# schematic's cost with the same wiring capacitance. The block comes from
# the environment: BLOCK=limiter magic ... layout/extract.tcl
#
# The capacitance that each MIM's own top-plate strap adds between its two
# terminals comes out afterwards (layout/mim_coupling.tcl), and merged
# transistors get the mismatch of their whole area (layout/merged_devices.tcl).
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
ext2spice -d -o $block.spice.raw

# each MIM cell of the block extracted alone, for its own coupling
source [file join [file dirname [info script]] mim_coupling.tcl]
set lone {}
foreach cell [cellname list allcells] {
    if {![string match sky130_fd_pr__cap_mim_m3_1* $cell]} continue
    load $cell
    select top cell
    extract all
    ext2spice -d -o lone_$cell.spice
    set file [open lone_$cell.spice]
    lassign [mim_coupling::lone [read $file]] key farads
    close $file
    if {[dict exists $lone $key] && abs([dict get $lone $key] - $farads) > 0.01 * $farads} {
        error "extract: two $key MIM cells differ in their own coupling"
    }
    dict set lone $key $farads
}

set file [open $block.spice.raw]
lassign [mim_coupling::strip [read $file] $lone] text changes
close $file
source [file join [file dirname [info script]] merged_devices.tcl]
lassign [merged_devices::mult $text] text merged
set lines [split $text \n]
set file [open $block.spice w]
puts $file [join [linsert $lines 1 {*}[mim_coupling::report $changes]] \n]
close $file
puts "$block: [llength $changes] MIM node pairs stripped of their own coupling, $merged merged transistors given mult"
quit -noprompt
