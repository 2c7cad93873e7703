#!/usr/bin/env tclsh
# Read access time: CLK rising edge at 50% to the last Q bit at 50%, from an ngspice wrdata table.
#
# usage: tclsh scripts/lastq.tcl ?-from SECONDS? FILE
# A relative FILE is taken in $SIGNOFF_DIR when that is set. FILE has one time column and a header line of vector names (wr_singlescale, wr_vecnames); the
# columns are v(clk) and v(q0) ... v(qN). Every Q bit must toggle in every cycle that starts
# after -from, so that each cycle gives one edge for every bit.

proc fail {message} {
    puts stderr "lastq: $message"
    exit 1
}

proc crossing {t0 v0 t1 v1 level} {
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
}

# ARGUMENTS
set from -1e30
set args $argv
while {[string match -* [lindex $args 0]]} {
    switch -- [lindex $args 0] {
        -from {
            set from [lindex $args 1]
            if {![string is double -strict $from]} { fail "-from needs a time in seconds" }
            set args [lrange $args 2 end]
        }
        default { fail "unknown option [lindex $args 0]" }
    }
}
if {[llength $args] != 1} { fail "usage: lastq.tcl ?-from SECONDS? FILE" }
set path [lindex $args 0]
if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
    set path [file join $::env(SIGNOFF_DIR) $path]
}
if {![file readable $path]} { fail "cannot read $path" }

# TABLE
set handle [open $path]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[llength $lines] < 3} { fail "$path holds fewer than two samples" }

set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
set clk_column -1
set q_columns {}
set q_names {}
for {set i 1} {$i < [llength $header]} {incr i} {
    set name [lindex $header $i]
    if {[regexp {^v\(([^)]*\.)?clk\)$} $name] || $name eq "clk"} {
        set clk_column $i
    } elseif {[regexp {^(v\(([^)]*\.)?)?q(\d+)\)?$} $name -> - - bit]} {
        lappend q_columns $i
        lappend q_names q$bit
    }
}
if {$clk_column < 0} { fail "no clk column in the header of $path" }
if {[llength $q_columns] == 0} { fail "no q columns in the header of $path" }

set times {}
set rows {}
set width [llength $header]
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != $width} { fail "line $number of $path has [llength $values] fields, not $width" }
    foreach value $values {
        if {![string is double -strict $value]} { fail "line $number of $path: '$value' is not a number" }
    }
    if {[llength $times] > 0 && [lindex $values 0] <= [lindex $times end]} {
        fail "line $number of $path: time does not increase"
    }
    lappend times [lindex $values 0]
    lappend rows $values
}

# CLOCK EDGES
set high -1e30
set low 1e30
foreach row $rows {
    set v [lindex $row $clk_column]
    if {$v > $high} { set high $v }
    if {$v < $low} { set low $v }
}
if {$high - $low < 0.3} { fail "clk swings only [format %.3f [expr {$high - $low}]] V" }
set level [expr {($high + $low) / 2.0}]

set edges {}
for {set k 1} {$k < [llength $rows]} {incr k} {
    set v0 [lindex $rows $k-1 $clk_column]
    set v1 [lindex $rows $k $clk_column]
    if {$v0 < $level && $v1 >= $level} {
        set t [crossing [lindex $times $k-1] $v0 [lindex $times $k] $v1 $level]
        if {$t >= $from} { lappend edges [list $t $k] }
    }
}
if {[llength $edges] == 0} { fail "no rising clk edge after $from s" }

# LAST Q CROSSING IN EACH CYCLE
set worst_rise -1
set worst_fall -1
set last_index [expr {[llength $rows] - 1}]
for {set e 0} {$e < [llength $edges]} {incr e} {
    lassign [lindex $edges $e] edge start
    set stop [expr {$e + 1 < [llength $edges] ? [lindex $edges $e+1 1] - 1 : $last_index}]
    foreach column $q_columns name $q_names {
        set before [lindex $rows $start-1 $column]
        set after [lindex $rows $stop $column]
        if {($before < $level) == ($after < $level)} {
            fail "$name does not toggle in the cycle at [format %.4g $edge] s"
        }
        set last {}
        for {set k $start} {$k <= $stop} {incr k} {
            set v0 [lindex $rows $k-1 $column]
            set v1 [lindex $rows $k $column]
            if {($v0 < $level) != ($v1 < $level)} {
                set last [list [crossing [lindex $times $k-1] $v0 [lindex $times $k] $v1 $level] [expr {$v1 > $v0}]]
            }
        }
        lassign $last time rising
        set delay [expr {($time - $edge) * 1e9}]
        if {$rising} {
            if {$delay > $worst_rise} { set worst_rise $delay }
        } elseif {$delay > $worst_fall} {
            set worst_fall $delay
        }
    }
}

# FIGURES
puts [format "access_ns = %.4f" [expr {max($worst_rise, $worst_fall)}]]
if {$worst_rise >= 0} { puts [format "access_q_rise_ns = %.4f" $worst_rise] }
if {$worst_fall >= 0} { puts [format "access_q_fall_ns = %.4f" $worst_fall] }
puts "access_cycles = [llength $edges]"
