#!/usr/bin/env tclsh
# Sweeps the rise of CE against the first rising edge after a sleep, outside CI.
#
# usage: tclsh scripts/ce_sweep.tcl ?CORNER ...?   (default ss_cold ff_hot)
#        tclsh scripts/ce_sweep.tcl -log FILE   (the two words of one finished run's log)
# Each corner's macro deck comes from a signoff run of the access bench at the corner's own
# temperature. Its stimulus and its control section are replaced: word 3 is written 0x0000 and
# word 5 0x5a5a, the macro sleeps 200 ns, and CE rises LEAD before the edge of a write of 0xffff
# to word 3. Both words are then read back. Results go to build/ce_sweep/results.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build ce_sweep]
set temps {ss_cold -40 ff_hot 85 tt 27 sf_cold -40 fs_hot 85}
set leads {1.0 1.5 2.0 2.5 3.0 3.5 4.0 6.0 8.0}

# The write of word 3 is cycle 13 (rising edge at 310 ns); its read and that of word 5 follow.
set period 20e-9
set reads {3 339.5e-9 5 359.5e-9}
set stop 382e-9

source [file join $root scripts deck.tcl]

# WORDS OF A LOG
# Each word is the sum of 16 bits, so anything but a whole number from 0 to 65535 is refused.
proc words {text} {
    set words {}
    foreach name {word3 word5} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} { error "no $name in the log" }
        if {![string is double -strict $value] || $value != int($value) || $value < 0 || $value > 65535} {
            error "$name is not a 16-bit word: $value"
        }
        lappend words [format 0x%04x [expr {int($value)}]]
    }
    return $words
}

if {[lindex $argv 0] eq "-log"} {
    if {[llength $argv] != 2} { error "usage: ce_sweep.tcl -log FILE" }
    puts [words [read_text [lindex $argv 1]]]
    exit 0
}
set corners [expr {[llength $argv] > 0 ? $argv : {ss_cold ff_hot}}]

proc control {reads stop} {
    set qs {}
    for {set bit 0} {$bit < 16} {incr bit} { lappend qs "v(q$bit)" }
    set text ".control\nset num_threads=1\nsave v(vdd) $qs\ntran 0.5n $stop 0 2n\n"
    append text "let half = v(vdd)\[length(time) - 1\] / 2\n"
    foreach {word at} $reads {
        append text "let word = 0\n"
        append text "foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n"
        append text "  meas tran qval find v(q\$bit) at=$at\n"
        append text "  let word = word + (qval gt half) * 2^\$bit\n"
        append text "end\n"
        append text "echo \"word$word = \$&word\"\n"
    }
    append text ".endc\n"
    return $text
}

set ::env(PDK) ihp-sg13g2
file mkdir $out
set results [open [file join $out results.txt] w]
puts $results "corner lead_ns word3 word5"
set failed 0

foreach corner $corners {
    if {![dict exists $temps $corner]} { error "no corner named $corner" }
    set temp [dict get $temps $corner]
    set folder [bench_folder access $corner [file join $out base_$corner] --at temp=$temp]
    set deck [swap_control [split [read_text [file join $folder run.sp]] \n] \
        [string trimright [control $reads $stop]]]
    copy_spiceinit $folder

    foreach lead $leads {
        set name lead_$lead
        set change [expr {$period - $lead * 1e-9}]
        exec tclsh [file join $root scripts gen_stimulus.tcl] $folder $name 11e-9 \
            [list I {W 3 0x0000} {W 5 0x5a5a} {S -repeat 10} [list W 3 0xffff -change $change] {R 3} {R 5} I]

        # STIMULUS SWAP
        set lines {}
        set placed 0
        foreach line $deck {
            if {[regexp {^(vs_|xb_)} $line]} {
                if {!$placed} { lappend lines ".include $name.spice"; set placed 1 }
                continue
            }
            lappend lines $line
        }
        if {!$placed} { error "no stimulus found in [file join $folder run.sp]" }
        write_text [file join $folder $name.sp] [join $lines \n]

        set log [run_ngspice $folder $name]
        if {[catch {words [read_text $log]} pair]} {
            puts $results "$corner $lead failed ($pair), see $log"
            set failed 1
        } else {
            puts $results "$corner $lead [join $pair]"
        }
        flush $results
    }
}
close $results
puts [read_text [file join $out results.txt]]
exit $failed
