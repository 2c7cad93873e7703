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
    if {[llength $lines] < 21} { fail "$path holds [llength $lines] lines, at least 21 needed" }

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

# Points as (w, t) with w = q - qb and t = q + qb, ordered by rising w.
proc rotate {points} {
    set rotated {}
    foreach point $points {
        lassign $point q qb
        lappend rotated [list [expr {$q - $qb}] [expr {$q + $qb}]]
    }
    if {[lindex $rotated 0 0] > [lindex $rotated end 0]} { set rotated [lreverse $rotated] }
    return $rotated
}

proc t_at {points w} {
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] < $w} { set low $middle } else { set high $middle }
    }
    lassign [lindex $points $low] w0 t0
    lassign [lindex $points $high] w1 t1
    if {$w1 == $w0} { return $t0 }
    return [expr {$t0 + ($w - $w0) * ($t1 - $t0) / ($w1 - $w0)}]
}

# INPUT
if {[llength $argv] != 2} { fail "usage: butterfly_square.tcl RUN_FOLDER OUTPUT_FOLDER" }
lassign $argv folder output
file mkdir $output

# Curve a is q forced with qb read, curve b is qb forced with q read. Both go out as (q, qb).
set forced_q [read_table [file join $folder snm_qb_vs_q.txt]]
set forced_qb [read_table [file join $folder snm_q_vs_qb.txt]]
set curve_a $forced_q
set curve_b {}
foreach row $forced_qb {
    lappend curve_b [list [lindex $row 1] [lindex $row 0]]
}

# LOBES
set rotated_a [rotate $curve_a]
set rotated_b [rotate $curve_b]
set w_low [expr {max([lindex $rotated_a 0 0], [lindex $rotated_b 0 0])}]
set w_high [expr {min([lindex $rotated_a end 0], [lindex $rotated_b end 0])}]
if {$w_low >= $w_high} { fail "the two curves do not overlap" }

set grid [list $w_low $w_high]
foreach point [concat $rotated_a $rotated_b] {
    set w [lindex $point 0]
    if {$w > $w_low && $w < $w_high} { lappend grid $w }
}

# The q = 1 lobe is where curve b lies above curve a in t, the q = 0 lobe where it lies below.
set best(q1) {0.0 0 0 0}
set best(q0) {0.0 0 0 0}
foreach w [lsort -real -unique $grid] {
    set t_a [t_at $rotated_a $w]
    set t_b [t_at $rotated_b $w]
    set gap [expr {$t_b - $t_a}]
    set lobe [expr {$gap > 0 ? "q1" : "q0"}]
    if {abs($gap) > [lindex $best($lobe) 0]} { set best($lobe) [list [expr {abs($gap)}] $w $t_a $t_b] }
}
if {[lindex $best(q1) 0] == 0 || [lindex $best(q0) 0] == 0} { fail "the curves form no two lobes" }

# SQUARE
# The gap in t is the square's diagonal along q = qb, so the side is half of it.
set side_q1 [expr {500.0 * [lindex $best(q1) 0]}]
set side_q0 [expr {500.0 * [lindex $best(q0) 0]}]
set lobe [expr {$side_q1 <= $side_q0 ? "q1" : "q0"}]
lassign $best($lobe) gap w t_a t_b
set t_corner [expr {min($t_a, $t_b)}]
set q [expr {($w + $t_corner) / 2.0}]
set qb [expr {($t_corner - $w) / 2.0}]
set side [expr {$gap / 2.0}]

# The side must agree with the signoff measurement of the same run.
set measured [exec tclsh [file join [file dirname [info script]] .. butterfly.tcl] $folder]
if {![regexp {read_snm_mv = ([0-9.eE+-]+)} $measured -> snm_mv]} { fail "butterfly.tcl printed no read_snm_mv" }
if {abs($snm_mv - min($side_q0, $side_q1)) > 0.01} {
    fail "side [format %.3f [expr {min($side_q0, $side_q1)}]] mV against read_snm_mv $snm_mv"
}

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
