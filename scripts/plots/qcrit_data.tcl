#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "qcrit_data: $message"
    exit 1
}

# INPUT
if {[llength $argv] != 3} { fail "usage: qcrit_data.tcl VALUES_CSV RUN_NAME OUTPUT_FOLDER" }
lassign $argv path run output
if {![file readable $path]} { fail "missing file $path" }
if {[string trim $run] eq ""} { fail "no run name given" }
file mkdir $output

set channel [open $path r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path: unexpected header '[lindex $lines 0]'" }

# QCRIT ROWS
set kinds {qcrit_n qcrit_p}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line ,]
    if {[lindex $fields 0] ni $kinds} { continue }
    if {[llength $fields] != 5} { fail "$path line $number: expected five fields, got '$line'" }
    lassign $fields kind where value unit netlist
    if {![regexp {^(\S+) vdd=([0-9.]+) sample ([0-9]+)$} $where -> corner supply seed]} {
        fail "$path line $number: unexpected place '$where'"
    }
    if {![string is double -strict $value]} { fail "$path line $number: '$value' is not a number" }
    if {$unit ne "fC"} { fail "$path line $number: unit '$unit', not fC" }
    if {$netlist ne "configured"} { fail "$path line $number: netlist '$netlist', not the extracted cell" }
    if {[info exists charge($kind,$corner,$seed)]} { fail "$path line $number: seed $seed of $kind at $corner twice" }
    set charge($kind,$corner,$seed) $value
    set supplies($corner) $supply
    lappend seeds($kind,$corner) $seed
}
if {[array size charge] == 0} { fail "$path holds no qcrit rows" }

# WORST CORNER
# The corner is the one holding the lowest charge of either kind.
set corner ""
set lowest 1e30
foreach key [array names charge] {
    if {$charge($key) < $lowest} {
        set lowest $charge($key)
        set corner [lindex [split $key ,] 1]
    }
}

# STATISTICS
set vars [open [file join $output qcrit.gp] w]
foreach kind $kinds suffix {n p} {
    if {![info exists seeds($kind,$corner)]} { fail "no $kind rows at $corner" }
    set values {}
    foreach seed [lsort -integer $seeds($kind,$corner)] { lappend values $charge($kind,$corner,$seed) }
    set count [llength $values]
    if {$count < 10} { fail "$kind at $corner has only $count seeds" }
    if {[info exists first_count] && $count != $first_count} { fail "$count seeds of $kind against $first_count" }
    set first_count $count

    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    if {$sigma == 0} { fail "$kind at $corner is the same in every seed" }
    set low [tcl::mathfunc::min {*}$values]
    set low_seeds {}
    foreach seed [lsort -integer $seeds($kind,$corner)] {
        if {$charge($kind,$corner,$seed) == $low} { lappend low_seeds $seed }
    }

    # The bisection stops at 0.1 fC, so every value is its own bin.
    set histogram [dict create]
    foreach value $values { dict incr histogram [format %.1f $value] }
    set data [open [file join $output $kind.dat] w]
    foreach bin [lsort -real [dict keys $histogram]] { puts $data "$bin [dict get $histogram $bin]" }
    close $data

    puts $vars [format "mean_%s = %.4f" $suffix $mean]
    puts $vars [format "sigma_%s = %.4f" $suffix $sigma]
    puts $vars [format "low_%s = %.1f" $suffix $low]
    set others [expr {[llength $low_seeds] - 1}]
    set seed_text "seed [lindex $low_seeds 0]"
    if {$others == 1} { append seed_text " and 1 other" } elseif {$others > 1} { append seed_text " and $others others" }
    puts $vars [format "low_seed_%s = \"%s\"" $suffix $seed_text]
    puts $vars [format "peak_%s = %d" $suffix [tcl::mathfunc::max {*}[dict values $histogram]]]
    puts [format "%s at %s: %d seeds, mean %.3f fC, sigma %.3f fC, lowest %.1f fC in %s %s" \
        $kind $corner $count $mean $sigma $low [expr {$others ? "seeds" : "seed"}] [join $low_seeds ", "]]
}
puts $vars "seeds = $first_count"
puts $vars "corner = \"$corner ($supplies($corner) V)\""
puts $vars "run = \"[string map {\" '} $run]\""
close $vars
