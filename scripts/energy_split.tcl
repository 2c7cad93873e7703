#!/usr/bin/env tclsh
# Splits the energy of the energy bench's write and read by block, outside CI.
#
# usage: tclsh scripts/energy_split.tcl ?CORNER?   (default tt)
#        tclsh scripts/energy_split.tcl -log FILE   (the table of a finished run's log)
# The macro deck comes from a signoff run of the energy bench. Inside the macro every block but the
# sleep block gets its own VDD and VDDP through a 0 V source, and each source is integrated over
# the bench's write and read windows. The sleep block's share, with the header, is what the macro
# draws less the other blocks' VDD and VDDP. Results go to build/energy_split/split.txt in pC.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build energy_split]
set windows {write 100.95n 120.95n read 120.95n 140.95n}

source [file join $root scripts deck.tcl]

# TABLE OF A LOG
# Every block needs a number in both windows, and the macro's total must be there.
proc table {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+)_(write|read)_pc = (.*)$} $line -> block window value]} { continue }
        if {![string is double -strict $value]} { error "not a number: $line" }
        dict set figures $block $window $value
    }
    if {![dict exists $figures macro]} { error "no figure for the macro" }
    set rows [list "block write_pc read_pc"]
    foreach block [dict keys $figures] {
        set row $block
        foreach window {write read} {
            if {![dict exists $figures $block $window]} { error "no figure for $block in the $window window" }
            lappend row [format %.3f [dict get $figures $block $window]]
        }
        lappend rows $row
    }
    return [join $rows \n]
}

if {[lindex $argv 0] eq "-log"} {
    if {[llength $argv] != 2} { error "usage: energy_split.tcl -log FILE" }
    puts [table [read_text [lindex $argv 1]]]
    exit 0
}
set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]

# BLOCK KIND OF AN INSTANCE
proc kind {name} {
    foreach {pattern kind} {xpre* precharge xprer precharge xwd* writedrv xsa* senseamp
        xctrl ctrl xrowdec rowdec xtimer timer xarray array} {
        if {[string match $pattern $name]} { return $kind }
    }
    return ""
}

file mkdir $out
set folder [bench_folder energy $corner [file join $out base_$corner]]

# NETLIST REWRITE
set lines {}
set inside 0
set kinds {}
set rewritten 0
foreach line [split [read_text [file join $folder run.sp]] \n] {
    if {[regexp -nocase {^\.subckt\s+kunqcell\s} $line]} { set inside 1 }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        foreach kind $kinds {
            lappend lines "vs_vdd_$kind VDD vdd_$kind 0" "vs_vddp_$kind vddp vddp_$kind 0"
        }
        set inside 0
    }
    set name [lindex [split [string trim $line]] 0]
    if {$inside && [set kind [kind [string tolower $name]]] ne ""} {
        if {$kind ni $kinds} { lappend kinds $kind }
        set words {}
        foreach word [split $line] {
            switch -- [string tolower $word] {
                vdd { lappend words vdd_$kind }
                vddp { lappend words vddp_$kind }
                default { lappend words $word }
            }
        }
        set line [join $words]
        incr rewritten
    }
    lappend lines $line
}
if {$rewritten == 0} { error "no block instance found in the macro" }

# CONTROL
# With the KLU solver the 0 V sources slowed the run about twentyfold, so this copy uses Sparse.
set control ".options sparse\n.control\nset num_threads=1\nsave v(vdd) i(vmacro)"
foreach kind $kinds { append control " i(v.xdut.vs_vdd_$kind) i(v.xdut.vs_vddp_$kind)" }
append control "\ntran 0.5n 162n\nlet supply = v(vdd)\[length(time) - 1\]\n"
foreach {window from to} $windows {
    append control "meas tran total_$window integ i(vmacro) from=$from to=$to\n"
    append control "let others_$window = 0\n"
    foreach kind $kinds {
        append control "meas tran vdd_${kind}_$window integ i(v.xdut.vs_vdd_$kind) from=$from to=$to\n"
        append control "meas tran vddp_${kind}_$window integ i(v.xdut.vs_vddp_$kind) from=$from to=$to\n"
        append control "let pc = (vdd_${kind}_$window + vddp_${kind}_$window) * 1e12\n"
        append control "let others_$window = others_$window + pc\n"
        append control "echo \"${kind}_${window}_pc = \$&pc\"\n"
    }
    append control "let pc = -total_$window * 1e12 - others_$window\n"
    append control "echo \"sleep_${window}_pc = \$&pc\"\n"
    append control "let pc = -total_$window * 1e12\n"
    append control "echo \"macro_${window}_pc = \$&pc\"\n"
}
append control ".endc"

write_text [file join $folder split.sp] [join [swap_control $lines $control] \n]
copy_spiceinit $folder
set log [run_ngspice $folder split]

# TABLE
set table [table [read_text $log]]
write_text [file join $out split.txt] "$table\n"
puts $table
