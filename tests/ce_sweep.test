package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts ce_sweep.tcl]
set cases [file join $root tests cases]

# Returns the two words of a run's log, or "error" when the script exits non-zero.
proc sweep_words {name} {
    global script cases
    if {[catch {exec [info nameofexecutable] $script -log [file join $cases $name] 2>@1} output]} {
        return error
    }
    return [string trim $output]
}

test known {word 3 written, word 5 kept} -body {
    sweep_words ce_sweep_known.log
} -result {0xffff 0x5a5a}

test zero {a word of 0 is a word, not a missing figure} -body {
    sweep_words ce_sweep_zero.log
} -result {0x0000 0x5a5a}

test garbled {a word that is not a whole 16-bit number fails} -body {
    sweep_words ce_sweep_garbled.log
} -result error

test short {a log without word 5 fails} -body {
    sweep_words ce_sweep_short.log
} -result error

test missing {a log that is not there fails} -body {
    sweep_words ce_sweep_absent.log
} -result error

cleanupTests
