package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts energy_split.tcl]
set cases [file join $root tests cases]

# Returns the table as a dict of block to {write read}, or "error" when the script exits non-zero.
proc split_table {name} {
    global script cases
    if {[catch {exec [info nameofexecutable] $script -log [file join $cases $name] 2>@1} output]} {
        return error
    }
    set rows {}
    foreach line [lrange [split $output \n] 1 end] {
        if {[llength $line] == 3} { dict set rows [lindex $line 0] [lrange $line 1 2] }
    }
    return $rows
}

# KNOWN LOG
test known-blocks {every block of the log is in the table with both windows} -body {
    lsort [dict keys [split_table energy_split_known.log]]
} -result {ctrl macro precharge sleep timer}

test known-values {write and read are not swapped} -body {
    set rows [split_table energy_split_known.log]
    list [dict get $rows ctrl] [dict get $rows precharge] [dict get $rows macro]
} -result {{1.306 0.662} {0.134 1.071} {2.501 4.345}}

# BROKEN LOGS
test garbled {a figure that is not a number fails} -body {
    split_table energy_split_garbled.log
} -result error

test partial {a block missing one window fails} -body {
    split_table energy_split_partial.log
} -result error

test no-macro {a log without the macro's total fails} -body {
    split_table energy_split_nomacro.log
} -result error

test empty {an empty log fails} -body {
    split_table energy_split_empty.log
} -result error

test missing {a log that is not there fails} -body {
    split_table energy_split_absent.log
} -result error

cleanupTests
