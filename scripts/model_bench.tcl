#!/usr/bin/env tclsh
# usage: tclsh scripts/model_bench.tcl   (a signoff command bench, from the project's root)

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    return -code error "model_bench: $message"
}

source [file join $root scripts deck.tcl]

# A file that cannot be read fails with the bench's own message.
proc read_input {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    return [read_text $path]
}

# SPICE NUMBERS
proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# ARRAY WIRES
# Sums, for each net of the extracted array, every capacitor that touches it, and counts the
# device gates on RWL. A schematic array has no capacitors, which fails.
proc array_wires {path} {
    set lines {}
    foreach line [split [read_input $path] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set caps [dict create]
    set rwl_gates 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "array"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} { continue }
        if {$first eq ".ends"} { break }
        if {[string match c* $first]} {
            if {[llength $words] < 4} { fail "capacitor line '$line' in $path is short" }
            if {[catch {spice_number [lindex $words 3]} value]} { fail "in $path: $value" }
            foreach net [lrange $words 1 2] {
                set sum [expr {[dict exists $caps $net] ? [dict get $caps $net] : 0.0}]
                dict set caps $net [expr {$sum + $value}]
            }
        } elseif {[string match x* $first] && [string match sg13_lv_* [lindex $words 5]]} {
            if {[lindex $words 2] eq "RWL"} { incr rwl_gates }
        }
    }
    if {!$found} { fail "$path has no subckt array" }
    return [list $caps $rwl_gates]
}

# FIGURES
# "name = number" lines of a log. A name given twice or a value that is not a number fails. The
# value is one word, so that the result lines of .meas, which go on after it, are not taken.
proc figures_of {text source} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([a-z_0-9]+) = (\S+)$} [string trim $line] -> name value]} { continue }
        if {![string is double -strict $value]} { fail "$source: $name is '$value', not a number" }
        if {[dict exists $figures $name]} { fail "$source gives $name twice" }
        dict set figures $name $value
    }
    return $figures
}

proc need {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} { fail "$source printed no $name" }
    }
}

# WORST OF A SET
proc worst {values} {
    if {[llength $values] == 0} { fail "nothing to pick the worst of" }
    return [tcl::mathfunc::max {*}$values]
}

# ACCESS ERROR
# The largest of |model - macro| / macro over the reads, in percent. Each read is a pair.
proc access_error_pct {reads} {
    set errors {}
    foreach read $reads {
        lassign $read model macro
        if {$macro <= 0 || $model <= 0} { fail "an access time of $model ns against $macro ns" }
        lappend errors [expr {abs($model - $macro) / $macro * 100.0}]
    }
    return [worst $errors]
}

# REPLICA AND SPLIT
# fF V / uA = ns and uA ns / fF = V. The data wordline rises T_WL_NS after CLK and SAE at
# T_RWL_NS plus the replica time plus T_SAE_NS, so the cell pulls its bitline for the difference.
proc replica_ns {c_rbl_ff vdd v_trip n_replica i_read_ua} {
    return [expr {$c_rbl_ff * ($vdd - $v_trip) / ($n_replica * $i_read_ua)}]
}

proc split_v {i_read_ua c_bl_ff t_rwl_ns t_replica_ns t_sae_ns t_wl_ns} {
    return [expr {$i_read_ua * ($t_rwl_ns + $t_replica_ns + $t_sae_ns - $t_wl_ns) / $c_bl_ff}]
}

# STANDBY ESTIMATE
# I_SLEEP_UA is an estimate from block runs, not a macro run: the 256 cells and the replica
# column's 20 with the mean of both stored values, the sleep block, and 16 sense columns with the
# mean of both held values of Q, in uA from parts in nA. The leakage row holds the macro itself.
proc sleep_ua {cells_na block_na columns_na} {
    set cell [expr {[tcl::mathop::+ {*}$cells_na] / double([llength $cells_na])}]
    set column [expr {[tcl::mathop::+ {*}$columns_na] / double([llength $columns_na])}]
    return [expr {(276 * $cell + $block_na + 16 * $column) * 1e-3}]
}

# DECKS
# The title line of a body stays first, the header, the cells and any other includes follow, then
# the parameters from earlier runs, then the rest of the body.
proc run_deck {name includes params expected} {
    global root env
    set body [split [read_input [file join $root benches model $name.sp]] \n]
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $body 0]
    foreach path [concat [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] $includes] {
        puts $handle ".include $path"
    }
    foreach {key value} $params { puts $handle ".param $key=$value" }
    puts $handle [join [lrange $body 1 end] \n]
    close $handle

    set log [file join $env(SIGNOFF_DIR) $name.log]
    set status [catch {exec ngspice -b $deck >& $log}]
    set text [read_input $log]
    if {$status} { fail "ngspice stopped with an error in $name, see $log" }
    foreach line [split $text \n] {
        if {[regexp {^Error|failed!?\s*$} $line]} { fail "$name: $line (see $log)" }
    }
    set figures [figures_of $text $log]
    need $figures $expected $log
    return $figures
}

# MODEL READS
# Compiles the model with the parameter file in params_dir and times its two reads. Icarus takes an
# include from the working folder before its -I folders, so it runs in params_dir.
proc model_reads {params_dir dir name} {
    global root
    set program [file join [file normalize $dir] model_read_$name.vvp]
    set here [pwd]
    cd $params_dir
    set status [catch {exec iverilog -g2012 -I . -o $program [file join $root model kunqcell.sv] \
        [file join $root tb model_read.sv] 2>@1} output]
    cd $here
    if {$status} { fail "iverilog with the $name parameters: $output" }
    if {[catch {exec vvp -n $program 2>@1} output]} { fail "vvp with the $name parameters: $output" }
    set model [figures_of $output "vvp with the $name parameters"]
    need $model {model_q_rise_ns model_q_fall_ns} "vvp with the $name parameters"
    return $model
}

proc main {} {
    global root env

    # ENVIRONMENT
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} { set env($name) [file normalize $env($name)] }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
    }
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
    set dir $env(SIGNOFF_DIR)
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set stdcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $stdcells]} { fail "cannot read $stdcells" }
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    # The kit's .spiceinit finds its OSDI models through PDK, which may name another kit here.
    set env(PDK) ihp-sg13g2
    cd $dir

    # EXTRACTED WIRES
    # The read-path deck loads RWL with four replica cells, so the array must have four.
    lassign [array_wires $env(SIGNOFF_NETLIST)] caps rwl_gates
    foreach net {WL15 RWL} {
        if {![dict exists $caps $net] || [dict get $caps $net] <= 0} {
            fail "the array in $env(SIGNOFF_NETLIST) has no extracted capacitance on $net"
        }
    }
    set n_replica [expr {$rwl_gates / 2}]
    if {$rwl_gates != 8} { fail "the array has $rwl_gates device gates on RWL, not the 8 of four replica cells" }

    # BLOCK RUNS
    set f [run_deck cell_current $stdcells {} {i_read_ua}]
    set i_read [dict get $f i_read_ua]

    set f [run_deck trip $stdcells {} {v_trip_v}]
    set v_trip [dict get $f v_trip_v]
    if {$v_trip <= 0 || $v_trip >= $vdd} { fail "the trip level $v_trip V is outside the supply" }

    set f [run_deck bitline_cap $stdcells [list v_trip $v_trip] {c_rbl_ff c_bl_ff}]
    set c_rbl [dict get $f c_rbl_ff]
    set c_bl [dict get $f c_bl_ff]

    set f [run_deck read_path $stdcells [list c_wl_wire [dict get $caps WL15] c_rwl_wire [dict get $caps RWL]] \
        {t_rwl_ns t_wl_ns}]
    set t_rwl [dict get $f t_rwl_ns]
    set t_wl [dict get $f t_wl_ns]

    set slope [expr {$n_replica * $i_read * 1e-6 / ($c_rbl * 1e-15)}]
    set f [run_deck sae $stdcells [list v_trip $v_trip rbl_slope $slope] {t_sae_ns}]
    set t_sae [dict get $f t_sae_ns]

    set t_replica [replica_ns $c_rbl $vdd $v_trip $n_replica $i_read]
    set split [split_v $i_read $c_bl $t_rwl $t_replica $t_sae $t_wl]
    if {$split <= 0} { fail "the data wordline rises after SAE, so the bitlines are not split" }
    set f [run_deck sense $stdcells [list split $split c_bl [expr {$c_bl * 1e-15}]] \
        {t_sense_one_ns t_sense_zero_ns}]
    set t_sense [worst [list [dict get $f t_sense_one_ns] [dict get $f t_sense_zero_ns]]]

    set f [run_deck standby $stdcells {} \
        {sleep_cell0_na sleep_cell1_na sleep_block_na sleep_column0_na sleep_column1_na}]
    set i_sleep [sleep_ua [list [dict get $f sleep_cell0_na] [dict get $f sleep_cell1_na]] \
        [dict get $f sleep_block_na] [list [dict get $f sleep_column0_na] [dict get $f sleep_column1_na]]]

    # TRANSISTOR MACRO
    set includes [list $stdcells [file join $root cells kunqcell.spice] [file join $root benches stim model.spice] \
        [file join $root benches harness.spice] [file join $root benches powerup.spice]]
    set macro [run_deck macro $includes [list v_trip $v_trip] \
        {macro_bits_correct e_read_pj e_write_pj i_awake_ua}]
    if {[dict get $macro macro_bits_correct] != 48} {
        fail "the macro read back [dict get $macro macro_bits_correct] of 48 bits"
    }
    if {[catch {exec [info nameofexecutable] [file join $root scripts lastq.tcl] -from 125e-9 \
            [file join $dir model_macro.txt] 2>@1} output]} {
        fail "lastq: $output"
    }
    set lastq [figures_of $output lastq]
    need $lastq {access_q_rise_ns access_q_fall_ns} lastq
    if {[dict get $lastq access_cycles] != 2} { fail "lastq timed [dict get $lastq access_cycles] reads, not 2" }

    # MODEL PARAMETERS
    set figures [list t_rwl_ns $t_rwl t_wl_ns $t_wl i_read_ua $i_read c_rbl_ff $c_rbl c_bl_ff $c_bl \
        v_trip_v $v_trip t_sae_ns $t_sae t_sense_ns $t_sense i_sleep_ua $i_sleep \
        i_awake_ua [dict get $macro i_awake_ua] e_read_pj [dict get $macro e_read_pj] \
        e_write_pj [dict get $macro e_write_pj]]
    set file [file join $dir model_figures.txt]
    set handle [open $file w]
    foreach {name value} [concat $figures [list n_replica $n_replica vdd_v $vdd temp_c $env(SIGNOFF_TEMP)]] {
        puts $handle "$name = $value"
    }
    close $handle
    set committed [file join $root model params $corner kunqcell_params.svh]
    if {[catch {exec [info nameofexecutable] [file join $root model gen_params.tcl] -corner $corner \
            -figures $file -qcrit $committed -out [file join $dir kunqcell_params.svh] 2>@1} output]} {
        fail "gen_params: $output"
    }

    # MODEL IN ICARUS
    # Once with the parameters just derived, and once with the committed ones that the model ships
    # with, both against the same transistor reads.
    set model [model_reads $dir $dir derived]
    set shipped [model_reads [file dirname $committed] $dir shipped]

    # FIGURES
    foreach {prefix reads} [list "" $model shipped_ $shipped] {
        set pairs [list [list [dict get $reads model_q_rise_ns] [dict get $lastq access_q_rise_ns]] \
            [list [dict get $reads model_q_fall_ns] [dict get $lastq access_q_fall_ns]]]
        puts [format "%saccess_error_pct = %.2f" $prefix [access_error_pct $pairs]]
        puts [format "%smodel_access_ns = %.4f" $prefix \
            [worst [list [dict get $reads model_q_rise_ns] [dict get $reads model_q_fall_ns]]]]
    }
    puts [format "macro_access_ns = %.4f" [dict get $lastq access_ns]]
    foreach {name value} $figures { puts [format "%s = %.5g" $name $value] }
    foreach name {access_q_rise_ns access_q_fall_ns} {
        puts [format "macro_%s = %.4f" [string range $name 7 end] [dict get $lastq $name]]
    }
    dict for {name value} $macro {
        if {[string match macro_*_ns $name]} { puts [format "%s = %.4f" $name $value] }
    }
    puts [format "replica_ns = %.4f" $t_replica]
    puts [format "split_mv = %.1f" [expr {$split * 1e3}]]
}

# The tests source this file for its procedures, so main runs only from the command line.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
