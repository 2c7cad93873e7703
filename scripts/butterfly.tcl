#!/usr/bin/env tclsh

set minimum_points 21

proc fail {message} {
    puts stderr "butterfly: $message"
    exit 1
}

proc read_table {path} {
    if {![file readable $path]} { fail "missing file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set text [string trimright $text "\n"]
    if {[string trim $text] eq ""} { fail "empty file $path" }

    set sweep {}
    set node {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { fail "$path line $line_number: expected two numbers, got '$line'" }
        foreach value $fields {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
                fail "$path line $line_number: not a voltage '$value'"
            }
        }
        lappend sweep [expr {double([lindex $fields 0])}]
        lappend node [expr {double([lindex $fields 1])}]
    }
    return [list $sweep $node]
}

proc check_sweep {path sweep} {
    global minimum_points
    if {[llength $sweep] < $minimum_points} {
        fail "$path: [llength $sweep] points, at least $minimum_points needed"
    }
    set previous [lindex $sweep 0]
    foreach value [lrange $sweep 1 end] {
        if {$value <= $previous} { fail "$path: sweep not rising at $value" }
        set previous $value
    }
    set span [expr {[lindex $sweep end] - [lindex $sweep 0]}]
    if {abs([lindex $sweep 0]) > 0.01 * $span} { fail "$path: sweep starts at [lindex $sweep 0], not at 0" }
    return $span
}

# Points of a curve as (w, t) with w = q - qb and t = q + qb, ordered by rising w.
proc rotate {qs qbs} {
    set points {}
    foreach q $qs qb $qbs {
        lappend points [list [expr {$q - $qb}] [expr {$q + $qb}]]
    }
    if {[lindex $points 0 0] > [lindex $points end 0]} { set points [lreverse $points] }
    set previous [lindex $points 0 0]
    foreach point [lrange $points 1 end] {
        if {[lindex $point 0] <= $previous} {
            fail "a half-curve rises faster than its input near q - qb = [lindex $point 0]"
        }
        set previous [lindex $point 0]
    }
    return $points
}

# t of a rotated curve at w, by linear interpolation; index is a hint that only grows.
proc t_at {points w indexName} {
    upvar $indexName index
    set last [expr {[llength $points] - 2}]
    while {$index < $last && [lindex $points [expr {$index + 1}] 0] < $w} { incr index }
    lassign [lindex $points $index] w0 t0
    lassign [lindex $points [expr {$index + 1}]] w1 t1
    return [expr {$t0 + ($w - $w0) * ($t1 - $t0) / ($w1 - $w0)}]
}

# INPUT
if {[llength $argv] > 1} { fail "usage: butterfly.tcl ?FOLDER?" }
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no folder given and SIGNOFF_DIR not set"
}

# q forced with qb read, then qb forced with q read, from the same cell
set path_a [file join $folder snm_qb_vs_q.txt]
set path_b [file join $folder snm_q_vs_qb.txt]
lassign [read_table $path_a] q_a qb_a
lassign [read_table $path_b] qb_b q_b
set span_a [check_sweep $path_a $q_a]
set span_b [check_sweep $path_b $qb_b]
if {abs($span_a - $span_b) > 0.01 * $span_a} { fail "the two sweeps end at $span_a and $span_b" }

foreach value [concat $qb_a $q_b] {
    if {$value < -0.1 * $span_a || $value > 1.1 * $span_a} { fail "node voltage $value outside the sweep range" }
}

# ROTATED CURVES
set curve_a [rotate $q_a $qb_a]
set curve_b [rotate $q_b $qb_b]

set w_low [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
set w_high [expr {min([lindex $curve_a end 0], [lindex $curve_b end 0])}]
if {$w_low >= $w_high} { fail "the half-curves do not overlap" }

# Both curves are piecewise linear in w, so their gap is exact at the union of the breakpoints.
set grid [list $w_low $w_high]
foreach point [concat $curve_a $curve_b] {
    set w [lindex $point 0]
    if {$w > $w_low && $w < $w_high} { lappend grid $w }
}
set grid [lsort -real -unique $grid]

set index_a 0
set index_b 0
set gaps {}
set lows {}
foreach w $grid {
    set t_a [t_at $curve_a $w index_a]
    set t_b [t_at $curve_b $w index_b]
    lappend gaps [expr {$t_b - $t_a}]
    lappend lows [expr {min($t_a, $t_b)}]
}

# LOBES
# The lobe towards high q keeps q = 1.
# Along rising w the gap is negative in the q = 0 lobe and positive in the q = 1 lobe, so the
# metastable point is the one change from negative to positive. Zeros where the curves touch count
# as no sign.
set crossings {}
set last_sign 0
set last_index -1
for {set i 0} {$i < [llength $gaps]} {incr i} {
    set gap [lindex $gaps $i]
    set sign [expr {$gap > 0 ? 1 : ($gap < 0 ? -1 : 0)}]
    if {$sign == 0} { continue }
    if {$last_sign < 0 && $sign > 0} { lappend crossings [list $last_index $i] }
    set last_sign $sign
    set last_index $i
}
if {[llength $crossings] == 0} { fail "the curves form no two lobes: the cell is not bistable" }
if {[llength $crossings] > 1} { fail "the curves cross at more than one metastable point" }
lassign [lindex $crossings 0] low_end high_start

set lobe_q0 0.0
set widest_q0 $low_end
for {set i $low_end} {$i >= 0 && [lindex $gaps $i] < 0} {incr i -1} {
    if {-[lindex $gaps $i] > $lobe_q0} {
        set lobe_q0 [expr {-[lindex $gaps $i]}]
        set widest_q0 $i
    }
}
set lobe_q1 0.0
set widest_q1 $high_start
for {set i $high_start} {$i < [llength $gaps] && [lindex $gaps $i] > 0} {incr i} {
    if {[lindex $gaps $i] > $lobe_q1} {
        set lobe_q1 [lindex $gaps $i]
        set widest_q1 $i
    }
}

# A diagonal of the square spans half the gap in t along each axis.
set side_q0 [expr {500.0 * $lobe_q0}]
set side_q1 [expr {500.0 * $lobe_q1}]

puts [format "read_snm_mv = %.3f" [expr {min($side_q0, $side_q1)}]]
puts [format "snm_lobe_q1_mv = %.3f" $side_q1]
puts [format "snm_lobe_q0_mv = %.3f" $side_q0]

# SQUARE
# The lower corner of the square in the smaller lobe (the q = 1 lobe where both are equal), in
# volts, for the datasheet's plot.
set widest [expr {$side_q1 <= $side_q0 ? $widest_q1 : $widest_q0}]
set w [lindex $grid $widest]
set t [lindex $lows $widest]
puts [format "snm_square_q_v = %.6f" [expr {($w + $t) / 2.0}]]
puts [format "snm_square_qb_v = %.6f" [expr {($t - $w) / 2.0}]]
