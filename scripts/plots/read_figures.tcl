#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "read_figures: $message"
    exit 1
}

proc crossing {t0 v0 t1 v1 level} {
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
}

# First time after index start that column crosses level in the given direction, as {time index}.
proc next_crossing {column start level rising} {
    global times table
    for {set k [expr {max($start, 1)}]} {$k < [llength $times]} {incr k} {
        set v0 [lindex $table $k-1 $column]
        set v1 [lindex $table $k $column]
        if {$rising ? ($v0 < $level && $v1 >= $level) : ($v0 >= $level && $v1 < $level)} {
            return [list [crossing [lindex $times $k-1] $v0 [lindex $times $k] $v1 $level] $k]
        }
    }
    return {}
}

proc value_at {column time} {
    global times table
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] >= $time} {
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            set v0 [lindex $table $k-1 $column]
            set v1 [lindex $table $k $column]
            return [expr {$v0 + ($time - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
        }
    }
    fail "no sample at $time s"
}

# INPUT
if {[llength $argv] != 2} { fail "usage: read_figures.tcl RUN_FOLDER FIRST_EDGE_SECONDS" }
lassign $argv folder from
if {![string is double -strict $from]} { fail "the first edge must be a time in seconds" }

# The deck's own read-back must have passed, or the waveforms show a failed read.
set log [file join $folder run.log]
if {![file readable $log]} { fail "missing file $log" }
set channel [open $log r]
set text [read $channel]
close $channel
if {![regexp -line {^access_bits_correct = (\d+)$} $text -> bits]} { fail "$log has no access_bits_correct" }
if {$bits != 64} { fail "the run read back $bits of 64 bits" }

set path [file join $folder waves.txt]
if {![file readable $path]} { fail "missing file $path" }
set channel [open $path r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
set header [regexp -all -inline {\S+} [lindex $lines 0]]
set expected {time v(clk) v(xdut.wl15) v(xdut.wl0) v(xdut.rwl) v(xdut.rbl) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(q0)}
if {$header ne $expected} { fail "$path: header '$header', expected '$expected'" }

set times {}
set table {}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != [llength $expected]} { fail "$path line $number: [llength $values] fields" }
    foreach value $values {
        if {![string is double -strict $value]} { fail "$path line $number: '$value' is not a number" }
    }
    lappend times [lindex $values 0]
    lappend table $values
}
if {[llength $times] < 100} { fail "$path holds only [llength $times] points" }
lassign {1 5 6 7 8 9} clk rbl sae bl blb q

# Both edges are taken at the middle of the CLK swing, as in the access measurement.
set high -1e30
set low 1e30
foreach row $table {
    set high [expr {max($high, [lindex $row $clk])}]
    set low [expr {min($low, [lindex $row $clk])}]
}
set level [expr {($high + $low) / 2.0}]

set deck [file join $folder run.sp]
if {![file readable $deck]} { fail "missing file $deck" }
set channel [open $deck r]
set text [read $channel]
close $channel
if {![regexp -line {^\.param vdd=([0-9.]+)$} $text -> supply]} { fail "$deck sets no vdd" }
if {![regexp {^\* run at ([^,]+), ([^,]+ V), ([^,]+ C)} $text -> process supply_text temperature]} {
    fail "$deck does not begin with its supply and temperature"
}

# TWO READS
# Each read gives CLK to Q0 at 50% and the bitline split when SAE crosses 50%.
set output [open [file join $folder read.gp] w]
set start 0
while {$start < [llength $times] && [lindex $times $start] < $from} { incr start }
foreach read {1 2} {
    set edge [next_crossing $clk $start $level 1]
    if {$edge eq ""} { fail "no rising CLK edge for read $read after $from s" }
    lassign $edge t_clk index
    set next_edge [next_crossing $clk [expr {$index + 1}] $level 1]
    set stop [expr {$next_edge eq "" ? [llength $times] - 1 : [lindex $next_edge 1]}]

    set before [lindex $table $index $q]
    set after [lindex $table $stop $q]
    if {($before < $level) == ($after < $level)} { fail "Q0 does not toggle in read $read" }
    set value [expr {$after > $level ? 1 : 0}]
    set q_cross [next_crossing $q $index $level $value]
    set sae_cross [next_crossing $sae $index $level 1]
    if {$q_cross eq "" || $sae_cross eq ""} { fail "Q0 or SAE does not cross in read $read" }
    set t_q [lindex $q_cross 0]
    set t_sae [lindex $sae_cross 0]
    if {$t_q > [lindex $times $stop] || $t_sae > [lindex $times $stop]} { fail "read $read ends before Q0 and SAE switch" }

    set split [expr {1e3 * ([value_at $bl $t_sae] - [value_at $blb $t_sae])}]
    set expected_sign [expr {$value ? 1 : -1}]
    if {$split * $expected_sign <= 0} { fail "read $read of a $value splits the bitlines the wrong way" }

    puts $output [format "edge_%d = %.4f" $read [expr {$t_clk * 1e9}]]
    puts $output [format "value_%d = %d" $read $value]
    puts $output [format "clk_q_%d = %.3f" $read [expr {($t_q - $t_clk) * 1e9}]]
    puts $output [format "sae_%d = %.4f" $read [expr {$t_sae * 1e9}]]
    puts $output [format "split_%d = %.0f" $read [expr {abs($split)}]]
    puts [format "read of a %d at %.2f ns: CLK to Q0 %.3f ns, CLK to SAE %.3f ns, split at SAE %.1f mV" \
        $value [expr {$t_clk * 1e9}] [expr {($t_q - $t_clk) * 1e9}] [expr {($t_sae - $t_clk) * 1e9}] [expr {abs($split)}]]
    set start $stop
}
puts $output [format "supply = %.3f" $supply]
puts $output "conditions = \"$process, $supply_text, $temperature\""
close $output
