#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "read_deck: $message"
    exit 1
}

set nodes {v(clk) v(xdut.wl15) v(xdut.wl0) v(xdut.rwl) v(xdut.rbl) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(q0)}

if {[llength $argv] != 2} { fail "usage: read_deck.tcl SIGNOFF_RUN_FOLDER OUTPUT_FOLDER" }
lassign $argv source output
foreach name {run.sp cells.spice} {
    if {![file readable [file join $source $name]]} { fail "missing file [file join $source $name]" }
}
file mkdir $output
file copy -force [file join $source cells.spice] [file join $output cells.spice]

set channel [open [file join $source run.sp] r]
set lines [split [read $channel] "\n"]
close $channel

# EXTRA SAVES
# The deck is the one signoff ran, with the plotted nodes added to its save list and written out
# after its own table, so that its measurements still run and can be compared.
set saves 0
set tables 0
set deck {}
foreach line $lines {
    if {[regexp {^save v\(vdd\) } $line]} {
        append line " " [join [lrange $nodes 1 end-1] " "]
        incr saves
    }
    lappend deck $line
    if {[regexp {^wrdata access\.txt } $line]} {
        lappend deck "wrdata waves.txt [join $nodes " "]"
        incr tables
    }
}
if {$saves != 1 || $tables != 1} { fail "expected one save line and one access table, found $saves and $tables" }

set channel [open [file join $output run.sp] w]
puts -nonewline $channel [join $deck "\n"]
close $channel
