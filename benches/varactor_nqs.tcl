#!/usr/bin/env tclsh
# Rerun a signoff run folder with the varactor on a non-quasi-static copy of the kit's pfet_01v8
#
# The kit's cards are quasi-static (acnqsmod = trnqsmod = 0) and were not fitted
# with NQS on, so what this prints is an estimate of the channel's delay at 2 GHz.
# The copy is written into the run folder and never committed.
#
#   tclsh benches/varactor_nqs.tcl RUN_FOLDER
#
# RUN_FOLDER holds run.sp and cells.spice from `signoff sim`. The varactor
# instances (XC2P, XC2N in the discriminator) move to the copy; every other
# pfet keeps the kit's card. Figures are printed as nqs_NAME = VALUE.

proc fail {message} {
    puts stderr "varactor_nqs: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/varactor_nqs.tcl RUN_FOLDER"
}
set run [file normalize [lindex $argv 0]]
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cards [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]

# NQS copy of the card
set kit [slurp $cards]
set start [string first ".subckt  sky130_fd_pr__pfet_01v8  " $kit]
set finish [string first ".ends sky130_fd_pr__pfet_01v8\n" $kit $start]
if {$start < 0 || $finish < 0} {
    fail "no pfet_01v8 subcircuit in $cards"
}
set card [string range $kit $start [expr {$finish + [string length ".ends sky130_fd_pr__pfet_01v8"]}]]
set card [string map {
    ".subckt  sky130_fd_pr__pfet_01v8  " ".subckt  varactor_pfet_nqs  "
    ".ends sky130_fd_pr__pfet_01v8" ".ends varactor_pfet_nqs"
} $card]
set switched [regsub -all {trnqsmod = 0} $card {trnqsmod = 1} card]
if {$switched == 0 || $switched != [regsub -all {acnqsmod = 0} $card {acnqsmod = 1} card]} {
    fail "the pfet_01v8 bins don't all carry trnqsmod and acnqsmod"
}

# varactor instances onto the copy
set cells [slurp [file join $run cells.spice]]
set folder [file join $run nqs]
file mkdir $folder
spill [file join $folder varactor_pfet_nqs.spice] "* NQS copy of the kit's pfet_01v8, made by varactor_nqs.tcl\n$card\n"
set moved [regsub -all -line {^(XC2[PN] \S+ \S+ \S+ \S+ )sky130_fd_pr__pfet_01v8 } $cells {\1varactor_pfet_nqs } cells]
if {$moved != 2} {
    fail "expected the two varactor instances XC2P and XC2N in cells.spice, found $moved"
}
spill [file join $folder cells.spice] $cells
set deck [slurp [file join $run run.sp]]
if {[string first ".include cells.spice" $deck] < 0} {
    fail "run.sp does not include cells.spice"
}
set deck [string map {".include cells.spice" ".include varactor_pfet_nqs.spice\n.include cells.spice"} $deck]
spill [file join $folder run.sp] $deck
spill [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# rerun, figures with an nqs_ prefix
cd $folder
if {[catch {exec ngspice -b run.sp 2>@1} log]} {
    spill run.log $log
    fail "ngspice failed, see [file join $folder run.log]"
}
spill run.log $log
set found 0
foreach line [split $log \n] {
    if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
        puts "nqs_$name = $value"
        incr found
    }
}
if {$found == 0} {
    fail "no figures in [file join $folder run.log]"
}
