#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build crossings]
set config signoff/kunqcell.toml
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set ::env(PDK) ihp-sg13g2

# CROSSINGS
# Each is process, temperature, supply and the res, cap and hbt models. The signoff corner serves
# the crossings whose passives and temperature are its own, and its run folder is the source of
# a copy with new passives for the others. ff_hot is the own corner of ff_wcs and is run for that.
set crossings {
    ss_cold_lo {ss -40 1.08 wcs}
    ss_cold_hi {ss -40 1.32 wcs}
    ff_hot_lo  {ff 85 1.08 bcs}
    ss_bcs     {ss -40 1.08 bcs}
    ff_wcs     {ff 85 1.32 wcs}
}
set signoff_runs {
    ss_cold_lo {ss_cold 1.08}
    ss_cold_hi {ss_cold 1.32}
    ff_hot_lo  {ff_hot 1.08}
    ff_hot     {ff_hot 1.32}
}
set copied_runs {
    ss_bcs ss_cold_lo
    ff_wcs ff_hot
}
set signoff_benches {snm qcrit weak_write column_read}
set blocks [lsort [glob -directory [file join $root benches blocks] *.sp]]

# BENCH SELECTION
# Names on the command line keep only those benches, for a trial of a few.
if {[llength $argv] > 0} {
    set names [lmap deck $blocks { file rootname [file tail $deck] }]
    foreach name $argv {
        if {$name ni $names && $name ni $signoff_benches} { error "no bench named $name" }
    }
    set blocks [lmap deck $blocks { expr {[file rootname [file tail $deck]] in $argv ? $deck : [continue]} }]
    set signoff_benches [lmap bench $signoff_benches { expr {$bench in $argv ? $bench : [continue]} }]
}

source [file join $root scripts deck.tcl]

# HEADER REWRITE
# Every line that sets the corner must be found, so that a deck never runs at a corner it did not
# ask for. Block decks load no resistor or HBT models, because no block holds a kit resistor.
proc rewrite {text crossing required} {
    lassign $crossing process temp vdd passives
    set patterns [list \
        mos {^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+)mos_\w+} "\\1mos_$process" \
        cap {^(\.lib\s+\S*cornerCAP\.lib\s+)cap_\w+} "\\1cap_$passives" \
        res {^(\.lib\s+\S*cornerRES\.lib\s+)res_\w+} "\\1res_$passives" \
        hbt {^(\.lib\s+\S*cornerHBT\.lib\s+)hbt_\w+} "\\1hbt_$passives" \
        temp {^\.temp\s+\S+} ".temp $temp" \
        vdd {^\.param\s+vdd\s*=\s*\S+\s*$} ".param vdd=$vdd" \
        title {^\* run at .*$} "* run at $process, $vdd V, $temp C, res $passives, cap $passives, hbt $passives"]
    foreach {kind pattern replacement} $patterns {
        set count [regsub -all -line -nocase $pattern $text $replacement text]
        if {$count == 0 && $kind in $required} { error "no $kind line to set" }
    }
    return $text
}

# FIGURES
# ngspice exits 0 after a failed measure, so the log is read for errors as well.
proc figures {logs} {
    set found {}
    set problems {}
    foreach log $logs {
        if {![file exists $log]} {
            lappend problems "no log [file tail $log]"
            continue
        }
        set text [read_text $log]
        foreach line [split $text \n] {
            if {[regexp {^([A-Za-z_0-9]+) = (\S+)\s*$} $line - name value]} {
                if {![string is double -strict $value]} { lappend problems "$name is not a number ($value)" }
                lappend found "$name=$value"
            } elseif {[regexp {^Error|failed!\s*$} $line]} {
                lappend problems [string trim $line]
            }
        }
    }
    if {[llength $found] == 0} { lappend problems "no figures" }
    return [list $found $problems]
}

# JOB POOL
# At most two runs at once, each ngspice on one thread.
set running 0
set queue {}
set results [dict create]

proc submit {key script} {
    lappend ::queue [list $key $script]
}

proc start_next {} {
    while {$::running < 2 && [llength $::queue] > 0} {
        lassign [lindex $::queue 0] key script
        set ::queue [lrange $::queue 1 end]
        set pipe [open |[list sh -c $script 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list finish $pipe $key]
        incr ::running
        puts "start $key"
    }
}

proc finish {pipe key} {
    read $pipe
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict set ::results $key $status
    incr ::running -1
    start_next
    if {$::running == 0 && [llength $::queue] == 0} { set ::done 1 }
}

proc drain {} {
    start_next
    if {$::running > 0} { vwait ::done }
}

file delete -force $out
file mkdir $out
set lines {}

# BLOCK DECKS
# The copies live beside a kit .spiceinit in their own folder and reach the cells by absolute path.
# The unchanged deck is run as well, as the block's own corner.
foreach label [concat own [dict keys $crossings]] {
    set folder [file join $out blocks $label]
    file mkdir $folder
    file copy [file join $kit .spiceinit] $folder
    foreach deck $blocks {
        set name [file rootname [file tail $deck]]
        set text [regsub -all -line {^(\.include\s+)\.\./\.\./} [read_text $deck] "\\1$root/"]
        if {$label ne "own"} {
            if {[catch {rewrite $text [dict get $crossings $label] {mos cap temp vdd}} text]} {
                dict set results blocks/$name/$label "header: $text"
                continue
            }
        }
        write_text [file join $folder $name.sp] $text
        submit blocks/$name/$label "cd [quoted $folder] && ngspice -b $name.sp > $name.log 2>&1"
    }
}

# SIGNOFF DECKS AT SIGNOFF CORNERS
foreach bench $signoff_benches {
    foreach {label run} $signoff_runs {
        lassign $run corner vdd
        set folder [file join $out signoff $bench.$label]
        file mkdir [file dirname $folder]
        submit signoff/$bench/$label "cd [quoted $root] && signoff sim $config $bench --corner $corner\
            --samples 0 --at vdd=$vdd -j 1 --out [quoted $folder] > [quoted $folder.log] 2>&1"
    }
}
drain

# SIGNOFF DECKS AT COPIED CORNERS
# The copy keeps signoff's cells.spice and .spiceinit, and its post script is rerun on the new
# folder through SIGNOFF_DIR.
foreach bench $signoff_benches {
    foreach {label source} $copied_runs {
        set key signoff/$bench/$label
        set from [glob -nocomplain -directory [file join $out signoff $bench.$source spec $bench] *]
        if {[llength $from] != 1} {
            dict set results $key "no single source run in $bench.$source"
            continue
        }
        set folder [file join $out signoff $bench.$label]
        file copy [lindex $from 0] $folder
        file copy [file join $out signoff $bench.$source spice .spiceinit] $folder
        foreach stale [glob -nocomplain -directory $folder *.log] { file delete $stale }
        set deck [file join $folder run.sp]
        if {[catch {rewrite [read_text $deck] [dict get $crossings $label] {mos cap res temp vdd title}} text]} {
            dict set results $key "header: $text"
            continue
        }
        write_text $deck $text
        set script "cd [quoted $folder] && ngspice -b run.sp > run.log 2>&1"
        if {[file exists [file join $folder post.log.cmd]]} {
            append script " && export SIGNOFF_DIR=[quoted $folder] && sh [quoted $folder/post.log.cmd]\
                > post.log 2>&1"
        }
        submit $key $script
    }
}
drain

# RESULTS
# A run counts only with its figures, so a failure in any form is written and fails the target.
set failed 0
set order {}
foreach deck $blocks {
    set name [file rootname [file tail $deck]]
    foreach label [concat own [dict keys $crossings]] {
        lappend order blocks/$name/$label [list [file join $out blocks $label $name.log]]
    }
}
foreach bench $signoff_benches {
    foreach label {ss_cold_lo ss_cold_hi ff_hot_lo ss_bcs ff_wcs ff_hot} {
        set folder [file join $out signoff $bench.$label]
        if {[dict exists $copied_runs $label]} {
            set logs [list $folder/run.log]
            if {$bench eq "snm"} { lappend logs $folder/post.log }
        } else {
            set logs [glob -nocomplain -directory $folder spec/$bench/*/run.log]
            if {$bench eq "snm"} { lappend logs {*}[glob -nocomplain -directory $folder spec/$bench/*/post.log] }
            if {[llength $logs] == 0} { set logs [list $folder/spec/$bench/run.log] }
        }
        lappend order signoff/$bench/$label $logs
    }
}
foreach {key logs} $order {
    set status [expr {[dict exists $results $key] ? [dict get $results $key] : "not run"}]
    lassign [figures $logs] found problems
    if {![string is integer -strict $status]} {
        set problems [linsert $problems 0 $status]
    } elseif {$status != 0} {
        set problems [linsert $problems 0 "exit status non-zero"]
    }
    if {[llength $problems] > 0} {
        incr failed
        lappend lines "$key FAILED [join $problems {; }] | [join $found { }]"
    } else {
        lappend lines "$key ok [join $found { }]"
    }
}
write_text [file join $out results.txt] [join $lines \n]\n
puts [join $lines \n]
puts "crossings: [expr {[llength $order] / 2}] runs, $failed failed, see build/crossings/results.txt"
exit [expr {$failed > 0}]
