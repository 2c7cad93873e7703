#!/usr/bin/env tclsh
# usage: tclsh model/gen_params.tcl -corner NAME -figures FILE (-values CSV | -qcrit SVH) -out FILE
#            ?-limits TOML? ?-figures-run TEXT? ?-values-run TEXT?
# FILE holds the model bench's "name = number" lines for that corner. The critical charge comes
# from the qcrit_n and qcrit_p rows of a whole signoff run (-values), or is carried over from a
# parameter file written earlier (-qcrit). The -run texts name the runs in the file's comment.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "gen_params: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ARGUMENTS
array set option [list -limits [file join $root signoff kunqcell.limits.toml]]
set known {-corner -figures -values -qcrit -out -limits -figures-run -values-run}
if {[llength $argv] % 2} { fail "options come in pairs" }
foreach {key value} $argv {
    if {$key ni $known} { fail "unknown option $key" }
    set option($key) $value
}
foreach key {-corner -figures -out} {
    if {![info exists option($key)]} { fail "$key is missing" }
}
if {[info exists option(-values)] == [info exists option(-qcrit)]} {
    fail "give exactly one of -values and -qcrit"
}
set corner $option(-corner)

# CORNER
# VDD and temperature come from the locked corner table, and the figures must agree with it.
set corners [dict create]
set entry {}
foreach line [split [read_text $option(-limits)] \n] {
    set line [string trim $line]
    if {[string match {\[*} $line]} {
        if {[dict exists $entry name]} { dict set corners [dict get $entry name] $entry }
        set entry [expr {$line eq {[[corner]]} ? [dict create section corner] : {}}]
        continue
    }
    if {$entry ne {} && [regexp {^(name|vdd|temp)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
        dict set entry $key [string trim $value]
    }
}
if {[dict exists $entry name]} { dict set corners [dict get $entry name] $entry }
if {![dict exists $corners $corner]} { fail "corner $corner is not in $option(-limits)" }
set vdd [expr {[dict exists $corners $corner vdd] ? [dict get $corners $corner vdd] : ""}]
set temp [expr {[dict exists $corners $corner temp] ? [dict get $corners $corner temp] : ""}]
if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
    fail "corner $corner has no numeric vdd and temp in $option(-limits)"
}

# BLOCK FIGURES
# Lines that are not "name = value" are skipped, so a bench log can be read as it is. A figure
# given twice must agree with itself.
set figures [dict create]
set number 0
foreach line [split [read_text $option(-figures)] \n] {
    incr number
    if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(.*?)\s*$} $line -> name value]} { continue }
    if {![string is double -strict $value]} {
        fail "line $number of $option(-figures): $name is '$value', not a number"
    }
    if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
        fail "$name is given twice in $option(-figures), as [dict get $figures $name] and $value"
    }
    dict set figures $name $value
}

set positive {t_rwl_ns t_wl_ns i_read_ua c_rbl_ff c_bl_ff v_trip_v t_sae_ns t_sense_ns
    i_sleep_ua i_awake_ua e_read_pj e_write_pj}
foreach name [concat $positive n_replica vdd_v temp_c] {
    if {![dict exists $figures $name]} { fail "$option(-figures) has no $name" }
}
foreach name $positive {
    if {[dict get $figures $name] <= 0} { fail "$name is [dict get $figures $name], not above 0" }
}
set n_replica [dict get $figures n_replica]
if {$n_replica != round($n_replica) || $n_replica < 1} { fail "n_replica is $n_replica, not a count" }
if {abs([dict get $figures vdd_v] - $vdd) > 1e-6 || abs([dict get $figures temp_c] - $temp) > 1e-6} {
    fail "the figures are for [dict get $figures vdd_v] V and [dict get $figures temp_c] C, not corner $corner"
}
if {[dict get $figures v_trip_v] >= $vdd} { fail "v_trip_v is not below the supply" }

# CRITICAL CHARGE FROM A SIGNOFF RUN
# One row a seed at each corner. The sigma is that of the sample (n - 1).
proc qcrit_from_values {path corner} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path does not start with the values header" }
    set samples [dict create qcrit_n {} qcrit_p {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [lindex [split $line ,] 0]
        if {$row ni {qcrit_n qcrit_p}} { continue }
        set fields [split $line ,]
        if {[llength $fields] != 5} { fail "line $number of $path has [llength $fields] fields, not 5" }
        lassign $fields row where value unit
        if {[lindex $where 0] ne $corner} { continue }
        if {![regexp {sample (\d+)} $where -> seed]} { fail "line $number of $path names no sample" }
        if {![string is double -strict $value]} { fail "line $number of $path: '$value' is not a number" }
        if {$unit ne "fC"} { fail "line $number of $path is in '$unit', not fC" }
        if {[dict exists $samples $row $seed]} { fail "$row has sample $seed twice at $corner in $path" }
        dict set samples $row $seed $value
    }
    set result [dict create]
    foreach row {qcrit_n qcrit_p} {
        set values [dict values [dict get $samples $row]]
        set count [llength $values]
        if {$count < 2} { fail "$path has $count samples of $row at $corner" }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set sum 0.0
        foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
        dict set result $row [list $count $mean [expr {sqrt($sum / ($count - 1))}] [tcl::mathfunc::min {*}$values]]
    }
    if {[lindex [dict get $result qcrit_n] 0] != [lindex [dict get $result qcrit_p] 0]} {
        fail "$path has unequal seed counts of qcrit_n and qcrit_p at $corner"
    }
    return $result
}

# CRITICAL CHARGE CARRIED OVER
# The lines and the source comment are taken from a file written earlier for the same corner.
proc qcrit_from_params {path corner} {
    set text [read_text $path]
    if {![regexp {localparam string CORNER = "([^"]*)";} $text -> named] || $named ne $corner} {
        fail "$path is not a parameter file of corner $corner"
    }
    set lines {}
    foreach name {QCRIT_SEEDS QCRIT_N_MEAN_FC QCRIT_N_SIGMA_FC QCRIT_N_MIN_FC
            QCRIT_P_MEAN_FC QCRIT_P_SIGMA_FC QCRIT_P_MIN_FC} {
        if {![regexp -line "^localparam \\w+ $name = (\[^;\]+);\$" $text -> value]
                || ![string is double -strict $value]} {
            fail "$path has no numeric $name"
        }
        lappend lines [list $name $value]
    }
    if {![regexp -line {^// critical charge: (.*)$} $text -> source]} { set source $path }
    return [list $lines $source]
}

proc real {value} { format %.6g $value }

if {[info exists option(-values)]} {
    set stats [qcrit_from_values $option(-values) $corner]
    lassign [dict get $stats qcrit_n] seeds n_mean n_sigma n_min
    lassign [dict get $stats qcrit_p] - p_mean p_sigma p_min
    set qcrit [list [list QCRIT_SEEDS $seeds] \
        [list QCRIT_N_MEAN_FC [real $n_mean]] [list QCRIT_N_SIGMA_FC [real $n_sigma]] \
        [list QCRIT_N_MIN_FC [real $n_min]] [list QCRIT_P_MEAN_FC [real $p_mean]] \
        [list QCRIT_P_SIGMA_FC [real $p_sigma]] [list QCRIT_P_MIN_FC [real $p_min]]]
    set run [expr {[info exists option(-values-run)] ? $option(-values-run) : $option(-values)}]
    set qcrit_source "qcrit_n and qcrit_p of $run, $seeds seeds at $corner"
} else {
    lassign [qcrit_from_params $option(-qcrit) $corner] qcrit qcrit_source
}
set figures_run [expr {[info exists option(-figures-run)] ? $option(-figures-run) : $option(-figures)}]

# OUTPUT
set integers {N_REPLICA QCRIT_SEEDS}
set lines [list [list CORNER "\"$corner\""] [list VDD_V [real $vdd]] [list TEMP_C [real $temp]]]
foreach name {t_rwl_ns t_wl_ns i_read_ua c_rbl_ff c_bl_ff n_replica v_trip_v t_sae_ns t_sense_ns
        i_sleep_ua i_awake_ua e_read_pj e_write_pj} {
    set value [dict get $figures $name]
    lappend lines [list [string toupper $name] [expr {$name eq "n_replica" ? int($value) : [real $value]}]]
}
lappend lines {*}$qcrit

file mkdir [file dirname $option(-out)]
set handle [open $option(-out) w]
puts $handle "// generated by model/gen_params.tcl, do not edit"
puts $handle "// block figures: model bench at $corner, $figures_run"
puts $handle "// critical charge: $qcrit_source"
foreach line $lines {
    lassign $line name value
    set type [expr {$name eq "CORNER" ? "string" : $name in $integers ? "integer" : "real"}]
    puts $handle "localparam $type $name = $value;"
}
close $handle
