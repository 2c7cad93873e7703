package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts lastq.tcl]
set cases [file join $root tests cases]

# Runs the script and returns its figures as a dict, or "error" when it exits non-zero.
proc lastq {args} {
    global script
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]} {
        return error
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc near {a b} { expr {abs($a - $b) < 0.01} }

# KNOWN WAVEFORMS
test known-edge {CLK at 10.1 ns, q0 rises at 11.5 ns, q1 falls at 12.5 ns} -body {
    set f [lastq [file join $cases lastq_known.txt]]
    list [near [dict get $f access_ns] 2.4] [near [dict get $f access_q_rise_ns] 1.4] \
        [near [dict get $f access_q_fall_ns] 2.4]
} -result {1 1 1}

test glitch-last-crossing {a bit that crosses three times is timed at its last crossing} -body {
    near [dict get [lastq [file join $cases lastq_glitch.txt]] access_ns] 3.4
} -result 1

test from-skips-cycles {-from after the first edge leaves no edge} -body {
    lastq -from 15e-9 [file join $cases lastq_known.txt]
} -result error

# WORST PICK IN BOTH ORDERS
test order-slow-bit-first {slow bit q0 in the first cycle} -body {
    set f [lastq [file join $cases lastq_order_a.txt]]
    list [near [dict get $f access_ns] 3.4] [near [dict get $f access_q_fall_ns] 1.4] \
        [dict get $f access_cycles]
} -result {1 1 2}

test order-slow-bit-last {slow bit q1 in the second cycle} -body {
    set f [lastq [file join $cases lastq_order_b.txt]]
    list [near [dict get $f access_ns] 3.4] [near [dict get $f access_q_fall_ns] 1.4] \
        [dict get $f access_cycles]
} -result {1 1 2}

# BAD INPUT
test missing-file {a missing table fails} -body {
    lastq [file join $cases no_such_table.txt]
} -result error

test empty-file {an empty table fails} -body {
    lastq [file join $cases lastq_empty.txt]
} -result error

test garbled-value {a value that is not a number fails} -body {
    lastq [file join $cases lastq_garbled.txt]
} -result error

test no-clock {a table without clk fails} -body {
    lastq [file join $cases lastq_noclk.txt]
} -result error

test stuck-bit {a bit that does not toggle fails} -body {
    lastq [file join $cases lastq_stuck.txt]
} -result error

test bad-option {an unknown option fails} -body {
    lastq -to 1 [file join $cases lastq_known.txt]
} -result error

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
