#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "butterfly_square: $message"
    exit 1
}

proc read_table {path} {
    if {![file readable $path]} { fail "missing file $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { fail "$path line $number: expected two numbers, got '$line'" }
        foreach value $fields {
            if {![string is double -strict $value]} { fail "$path line $number: '$value' is not a number" }
        }
        lappend rows [list [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]]
    }
    return $rows
}

# INPUT
if {[llength $argv] != 2} { fail "usage: butterfly_square.tcl RUN_FOLDER OUTPUT_FOLDER" }
lassign $argv folder output
file mkdir $output

# Curve a is q forced with qb read, curve b is qb forced with q read. Both go out as (q, qb).
set curve_a [read_table [file join $folder snm_qb_vs_q.txt]]
set curve_b {}
foreach row [read_table [file join $folder snm_q_vs_qb.txt]] {
    lappend curve_b [list [lindex $row 1] [lindex $row 0]]
}

# SQUARE
# The side, both lobes and the square's corner are the signoff measurement's own, from the same run.
if {[catch {exec tclsh [file join [file dirname [info script]] .. butterfly.tcl] $folder} measured]} {
    fail "butterfly.tcl: $measured"
}
set figures [dict create]
foreach line [split $measured "\n"] {
    if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)$} $line -> name value]} { dict set figures $name $value }
}
foreach name {read_snm_mv snm_lobe_q1_mv snm_lobe_q0_mv snm_square_q_v snm_square_qb_v} {
    if {![dict exists $figures $name]} { fail "butterfly.tcl printed no $name" }
}
set snm_mv [dict get $figures read_snm_mv]
set side_q1 [dict get $figures snm_lobe_q1_mv]
set side_q0 [dict get $figures snm_lobe_q0_mv]
set lobe [expr {$side_q1 <= $side_q0 ? "q1" : "q0"}]
set q [dict get $figures snm_square_q_v]
set qb [dict get $figures snm_square_qb_v]
set side [expr {$snm_mv / 1000.0}]

# CONDITIONS
set deck [file join $folder run.sp]
if {![file readable $deck]} { fail "missing file $deck" }
set channel [open $deck r]
set first [gets $channel]
close $channel
if {![regexp {^\* run at [^,]+, ([^,]+ V), ([^,]+ C)} $first -> supply temperature]} {
    fail "$deck does not begin with its supply and temperature"
}
set conditions "[file tail [file normalize $folder]] ($supply, $temperature)"

# OUTPUT
foreach {name points} [list curve_a.dat $curve_a curve_b.dat $curve_b] {
    set channel [open [file join $output $name] w]
    foreach point $points { puts $channel [join $point " "] }
    close $channel
}
set channel [open [file join $output square.dat] w]
foreach {dq dqb} {0 0 1 0 1 1 0 1 0 0} {
    puts $channel "[expr {$q + $dq * $side}] [expr {$qb + $dqb * $side}]"
}
close $channel
set channel [open [file join $output butterfly.gp] w]
puts $channel [format "side_mv = %.1f" $snm_mv]
puts $channel [format "side_q1_mv = %.1f" $side_q1]
puts $channel [format "side_q0_mv = %.1f" $side_q0]
puts $channel "lobe = \"$lobe\""
puts $channel [format "vdd = %.3f" [lindex $curve_a end 0]]
puts $channel "conditions = \"$conditions\""
close $channel

puts [format "read_snm_mv = %.3f (q1 lobe %.3f, q0 lobe %.3f)" $snm_mv $side_q1 $side_q0]
