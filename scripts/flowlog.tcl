#!/usr/bin/env tclsh
# Figures of the sequencer's stock flow from the logs of flow/sta.tcl, one log a corner.
#
# usage: tclsh scripts/flowlog.tcl LOG ?LOG ...?
# The logs together must give route_violations and the setup and hold slack of the slow and fast
# corners. A figure printed in two logs must agree. An error, a finding of check_setup or a slack
# beyond 1000 ns in any log fails.

proc fail {message} {
    puts stderr "flowlog: $message"
    exit 1
}

set required {route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns}

if {[llength $argv] == 0} { fail "usage: flowlog.tcl LOG ?LOG ...?" }

set figures {}
foreach path $argv {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set seen {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^(\[ERROR|Error:|Warning: There (is|are) )} $line]} {
            fail "$path line $number: $line"
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} { continue }

        if {$name eq "route_violations"} {
            if {![regexp {^\d+$} $value]} { fail "$path line $number: '$value' is not a count" }
        } elseif {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$path line $number: '$value' is not a number"
        } elseif {abs($value) > 1000} {
            # OpenSTA gives an unconstrained corner a slack of about 1e30.
            fail "$path line $number: $name = $value, so no path was timed"
        }
        if {$name in $seen} { fail "$path line $number: $name is printed twice" }
        lappend seen $name
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            fail "$path line $number: $name = $value, but [dict get $figures $name] in another log"
        }
        dict set figures $name $value
    }
}

foreach name $required {
    if {![dict exists $figures $name]} { fail "no log has a $name line" }
    puts "$name = [dict get $figures $name]"
}
