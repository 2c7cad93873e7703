#!/usr/bin/env tclsh
# Figures of the sequencer benches from their Icarus logs.
#
# usage: tclsh scripts/simlog.tcl LOG ?LOG ...?
# Every log must hold checks (above 0) and failures, and end in $finish. unknown_outputs must come
# from at least one log. The figures printed are the sums over the logs.

proc fail {message} {
    puts stderr "simlog: $message"
    exit 1
}

if {[llength $argv] == 0} { fail "usage: simlog.tcl LOG ?LOG ...?" }

set totals [dict create checks 0 failures 0]
foreach path $argv {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # LINES
    set figures {}
    set finished 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(ERROR|FATAL|VVP|Error|error|internal error|Segmentation)\M} $line]} {
            fail "$path line $number: $line"
        }
        if {[regexp {: \$finish called at } $line]} { set finished 1 }
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {![regexp {^\d+$} $value]} { fail "$path line $number: '$value' is not a count" }
            if {[dict exists $figures $name]} { fail "$path line $number: $name is printed twice" }
            dict set figures $name $value
        }
    }

    # FIGURES
    if {!$finished} { fail "$path does not end in \$finish" }
    foreach name {checks failures} {
        if {![dict exists $figures $name]} { fail "$path has no $name line" }
    }
    if {[dict get $figures checks] == 0} { fail "$path made no checks" }
    dict for {name value} $figures {
        if {$name in {checks failures unknown_outputs}} { dict incr totals $name $value }
    }
}
if {![dict exists $totals unknown_outputs]} { fail "no log has an unknown_outputs line" }

foreach name {failures unknown_outputs checks} {
    puts "$name = [dict get $totals $name]"
}
