package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts simlog.tcl]
set cases [file join $root tests cases]

# Runs the script on logs in tests/cases and returns its figures as a dict, or "error" when it
# exits non-zero.
proc simlog {args} {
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

# KNOWN LOGS
test known-sums {failures add over both logs, unknown_outputs comes from the reset log} -body {
    set f [simlog simlog_screen.log simlog_reset.log]
    list [dict get $f failures] [dict get $f unknown_outputs] [dict get $f checks]
} -result {4 5 192}

test known-reversed {the logs in the other order give the same figures} -body {
    set f [simlog simlog_reset.log simlog_screen.log]
    list [dict get $f failures] [dict get $f unknown_outputs] [dict get $f checks]
} -result {4 5 192}

# BAD INPUT
test missing-file {a missing log fails} -body {
    simlog simlog_screen.log no_such.log
} -result error

test empty-file {an empty log fails} -body {
    simlog simlog_empty.log simlog_reset.log
} -result error

test no-finish {a log that does not reach $finish fails} -body {
    simlog simlog_nofinish.log simlog_reset.log
} -result error

test no-failures-line {a log without failures fails} -body {
    simlog simlog_nofailures.log simlog_reset.log
} -result error

test no-unknown-outputs {without the reset log there is no unknown_outputs, which fails} -body {
    simlog simlog_screen.log
} -result error

test garbled-count {a count that is not a number fails} -body {
    simlog simlog_garbled.log simlog_reset.log
} -result error

test simulator-error {an error line of the simulator fails} -body {
    simlog simlog_error.log simlog_reset.log
} -result error

test no-checks {a bench that made no checks fails} -body {
    simlog simlog_screen.log simlog_nochecks.log
} -result error

test printed-twice {a figure printed twice in one log fails} -body {
    simlog simlog_twice.log simlog_reset.log
} -result error

test no-arguments {no log at all fails} -body {
    simlog
} -result error

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
