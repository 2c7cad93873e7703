package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts flowlog.tcl]
set cases [file join $root tests cases]

# Runs the script on logs in tests/cases and returns its figures as a dict, or "error" when it
# exits non-zero.
proc flowlog {args} {
    global script cases
    set paths {}
    foreach name $args { lappend paths [file join $cases $name] }
    if {[catch {exec [info nameofexecutable] $script {*}$paths 2>@1} output]} {
        return error
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

set names {route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns}

# KNOWN LOGS
test known-corners {each slack keeps its corner, its check and its sign} -body {
    set f [flowlog flowlog_slow.log flowlog_fast.log]
    lmap name $names { dict get $f $name }
} -result {3 10.5359 0.4283 11.3818 -0.0901}

test known-reversed {the logs in the other order give the same figures} -body {
    set f [flowlog flowlog_fast.log flowlog_slow.log]
    lmap name $names { dict get $f $name }
} -result {3 10.5359 0.4283 11.3818 -0.0901}

test violations-disagree {route_violations that differ between the logs fail} -body {
    flowlog flowlog_slow.log flowlog_fast_other.log
} -result error

test violations-disagree-reversed {the same in the other order} -body {
    flowlog flowlog_fast_other.log flowlog_slow.log
} -result error

# BAD INPUT
test missing-corner {the slow log alone lacks the fast corner and fails} -body {
    flowlog flowlog_slow.log
} -result error

test missing-file {a missing log fails} -body {
    flowlog flowlog_slow.log no_such.log
} -result error

test empty-file {an empty log fails} -body {
    flowlog flowlog_slow.log flowlog_empty.log
} -result error

test garbled-slack {a slack that is not a number fails} -body {
    flowlog flowlog_slow.log flowlog_garbled.log
} -result error

test unconstrained {a finding of check_setup fails} -body {
    flowlog flowlog_slow.log flowlog_unconstrained.log
} -result error

test openroad-error {an error line of openroad fails} -body {
    flowlog flowlog_slow.log flowlog_error.log
} -result error

test untimed {the slack of a corner with no timed path fails} -body {
    flowlog flowlog_slow.log flowlog_untimed.log
} -result error

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
