#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

# KNOWN MISSES
# A failed test listed in tests/misses is printed and fails nothing.
set misses {}
set listed [file join $root tests misses]
if {[file exists $listed]} {
    set handle [open $listed]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend misses [lindex $line 0] }
    }
    close $handle
}

set failures 0
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output
    set failed {}
    foreach {- name} [regexp -all -inline {==== (\S+) .* FAILED} $output] { lappend failed $name }
    if {![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $output]} {
        puts "tests: [file tail $file] did not report its totals"
        incr failures
        continue
    }
    foreach name $failed {
        if {$name in $misses} {
            puts "tests: listed miss $name"
        } else {
            puts "tests: FAILED $name"
            incr failures
        }
    }
    if {$status && [llength $failed] == 0} {
        puts "tests: [file tail $file] exited non-zero"
        incr failures
    }
}
exit [expr {$failures > 0}]
