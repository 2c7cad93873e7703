#!/usr/bin/env tclsh
# Types out the pin stimulus of the whole-macro benches as PWL sources behind kit buffers.
#
# usage: tclsh scripts/gen_stimulus.tcl ?OUTPUT_DIR?   (default benches/stim)
#        tclsh scripts/gen_stimulus.tcl OUTPUT_DIR NAME CHANGE PROGRAM   (that program only)
# A cycle is 20 ns: CLK low for 10 ns, then high for 10 ns. The first cycle starts at 40 ns, after
# the supply ramp. Inputs for a cycle change `change` after the previous rising edge of CLK.

set out_dir [lindex [list {*}$argv benches/stim] 0]
set period 20e-9
set first 40e-9
set edge 100e-12
set bits 16

# CYCLE PROGRAMS
# W addr data: write, T addr data: weak write (TM_WW), R addr: read, S: CE low with CLK stopped low,
# I: CE low with CLK running, H: CE low with CLK stopped high after its rising edge, A: CE high with
# CLK stopped low. A cycle may
# end in -change TIME (its inputs change TIME after the previous rising edge) and -repeat COUNT.
proc checkerboard {word inverse} {
    set value 0
    for {set b 0} {$b < 16} {incr b} {
        if {(($word + $b) % 2 == 1) != $inverse} { set value [expr {$value | (1 << $b)}] }
    }
    return $value
}

proc function_program {} {
    set cycles {I}
    foreach inverse {0 1} {
        for {set w 0} {$w < 16} {incr w} { lappend cycles [list W $w [checkerboard $w $inverse]] }
        lappend cycles S S S S S
        for {set w 0} {$w < 16} {incr w} { lappend cycles [list R $w] }
    }
    return $cycles
}

set programs [dict create]
dict set programs function [list 11e-9 [function_program]]
dict set programs access [list 11e-9 {I {W 0 0x0000} {W 15 0xffff} {R 0} {R 15} {R 0} {R 15}}]
dict set programs energy [list 11e-9 {I {W 7 0x0000} {R 7} {W 7 0xffff} {R 7} I}]
# The model bench times the second and third reads, which toggle every Q bit, and takes the awake
# idle current in the last cycle. It wakes with CLK stopped low: woken with CLK running, as in the
# access program, its run stopped with a time step too small in the wake at sf_cold.
dict set programs model [list 11e-9 {A {W 0 0x0000} {W 15 0xffff} {R 0} {R 15} {R 0} A}]
set leakage {I}
for {set w 0} {$w < 16} {incr w} { lappend leakage [list W $w [checkerboard $w 0]] }
lappend leakage S S S S S S S
dict set programs leakage [list 11e-9 $leakage]
dict set programs screen [list 11e-9 {I {W 5 0xffff} {T 5 0x0000} {R 5} {W 5 0x0000} {T 5 0xffff} {R 5}}]
# The macro powers up asleep, and CE has its own setup time, t_wake, after a sleep. CE rises 9 ns
# before the first edge, whose read of word 0 is not checked, and stays high, so the checked
# cycles test the 0.5 ns setup and 0.3 ns hold of the other inputs.
set pairs {{R 0 -change 11e-9} {W 3 0x0000} {W 5 0xffff} {W 10 0x0000} {W 12 0xffff} {R 3} {R 5} {R 10} {R 12}}
dict set programs setup [list [expr {$period - 0.5e-9}] $pairs]
dict set programs hold [list 0.3e-9 $pairs]

# STANDBY PROGRAMS
# The pins hold their last level after the end of a program, so a leakage deck runs on for as
# long as it needs. Each sleep of the wake program is 5.1 us with CLK stopped low. Its first wake
# raises CE 1 ns after a rising edge that sampled CE low, the second t_wake before a rising edge.
set t_wake 8e-9
set high [lrange $leakage 0 end-7]
lappend high H
dict set programs leakage_high [list 11e-9 $high]
dict set programs wake [list 11e-9 [list I {W 3 0x5a5a} {W 7 0xa5a5} {W 12 0xa5a5} {R 3} \
    {S -repeat 255} I {R 12 -change 1e-9} {W 12 0x5a5a} {R 12} \
    {S -repeat 255} [list R 7 -change [expr {$period - $t_wake}]] {W 7 0x5a5a} {R 7} I]]

# A program from the command line replaces the committed ones, for sweeps outside CI.
if {[llength $argv] == 4} {
    set programs [dict create [lindex $argv 1] [lrange $argv 2 3]]
} elseif {[llength $argv] > 1} {
    error "usage: gen_stimulus.tcl ?OUTPUT_DIR? ?NAME CHANGE PROGRAM?"
}

# PIN LEVELS OF ONE CYCLE
proc levels {cycle previous} {
    lassign $cycle op addr data
    set levels [dict create clk 1 ce 1 we 0 tm_ww 0]
    switch -- $op {
        W { dict set levels we 1 }
        T { dict set levels we 1; dict set levels tm_ww 1 }
        R {}
        S { dict set levels clk 0; dict set levels ce 0 }
        H { dict set levels clk held; dict set levels ce 0 }
        I { dict set levels ce 0 }
        A { dict set levels clk 0 }
        default { error "unknown cycle $cycle" }
    }
    if {$addr eq ""} { set addr [dict get $previous addr] }
    if {$data eq ""} { set data [dict get $previous data] }
    for {set i 0} {$i < 4} {incr i} { dict set levels a$i [expr {($addr >> $i) & 1}] }
    for {set i 0} {$i < 16} {incr i} { dict set levels d$i [expr {($data >> $i) & 1}] }
    dict set levels addr $addr
    dict set levels data $data
    return $levels
}

proc level {bit} { expr {$bit ? "{vdd}" : "0"} }

proc options {entry change} {
    set repeat 1
    set cycle {}
    for {set i 0} {$i < [llength $entry]} {incr i} {
        set word [lindex $entry $i]
        switch -- $word {
            -change { set change [lindex $entry [incr i]] }
            -repeat { set repeat [lindex $entry [incr i]] }
            default { lappend cycle $word }
        }
    }
    if {![string is double -strict $change] || ![string is integer -strict $repeat] || $repeat < 1} {
        error "bad options in cycle $entry"
    }
    return [list $cycle $change $repeat]
}

proc ns {time} { format %.6g [expr {$time * 1e9}] }

# a PWL source, six vertices a line
proc put_pwl {file head words} {
    puts $file "$head pwl("
    while {[llength $words] > 0} {
        puts $file "+ [join [lrange $words 0 11] { }]"
        set words [lrange $words 12 end]
    }
    puts $file "+ )"
}

foreach {name program} $programs {
    lassign $program change cycles
    set pins [list clk ce we tm_ww a0 a1 a2 a3]
    for {set i 0} {$i < $bits} {incr i} { lappend pins d$i }

    set points [dict create]
    set state [dict create addr 0 data 0]
    foreach pin $pins {
        dict set points $pin [list 0 0]
        dict set state $pin 0
    }

    set k 0
    set notes {}
    foreach entry $cycles {
        lassign [options $entry $change] cycle at_change repeat
        set note "[expr {$repeat > 1 ? "cycles $k to [expr {$k + $repeat - 1}]" : "cycle $k"}]"
        append note " at [ns [expr {$first + $k * $period}]] ns: $cycle"
        if {$at_change != $change} {
            append note ", inputs change [ns $at_change] ns after the rising edge"
        }
        lappend notes $note

        for {set r 0} {$r < $repeat} {incr r} {
            set rise [expr {$first + $k * $period + $period / 2.0}]
            set levels [levels $cycle $state]
            set at [expr {$rise - $period + $at_change}]
            foreach pin [lrange $pins 1 end] {
                set old [dict get $state $pin]
                set new [dict get $levels $pin]
                if {$old != $new} {
                    dict lappend points $pin $at [level $old] [expr {$at + $edge}] [level $new]
                }
                dict set state $pin $new
            }

            # CLK held high falls at the start of the next cycle that is not H
            set clk [dict get $levels clk]
            set start [expr {$rise - $period / 2.0}]
            if {[dict get $state clk] eq "held" && $clk ne "held"} {
                dict lappend points clk $start {{vdd}} [expr {$start + $edge}] 0
            }
            if {$clk eq "held" && [dict get $state clk] ne "held"} {
                dict lappend points clk $rise 0 [expr {$rise + $edge}] {{vdd}}
            }
            if {$clk eq "1"} {
                set fall [expr {$rise + $period / 2.0}]
                dict lappend points clk $rise 0 [expr {$rise + $edge}] {{vdd}} $fall {{vdd}} [expr {$fall + $edge}] 0
            }
            dict set state clk $clk
            dict set state addr [dict get $levels addr]
            dict set state data [dict get $levels data]
            incr k
        }
    }
    set stop [expr {$first + $k * $period + 2e-9}]

    set file [open [file join $out_dir $name.spice] w]
    puts $file "* Generated by scripts/gen_stimulus.tcl, do not edit."
    puts $file "* $k cycles of 20 ns from 40 ns, inputs change [format %.3g [expr {$change * 1e9}]] ns after each rising edge of CLK, end at [ns $stop] ns"
    foreach note $notes { puts $file "* $note" }
    puts $file ""
    foreach pin $pins {
        set words {}
        foreach {t v} [dict get $points $pin] { lappend words [format %.9g $t] $v }
        lappend words [format %.9g $stop] [lindex $words end]
        put_pwl $file "vs_$pin s_$pin 0" $words
    }
    puts $file ""

    # WAKE TIME POINTS
    # The first wake raises VDDP from near ground, and the whole VDDP domain switches within about
    # a nanosecond. With steps of 0.2 to 0.3 ns there, the macro decks stopped with a time step too
    # small at one corner or another at reltol 5e-4, so a source of no consequence puts a vertex,
    # and with it a time point, every 50 ps from 0.3 to 3.3 ns after CE first rises
    # (doc/notes/convergence.md).
    set wake {}
    set previous 0
    foreach {t v} [dict get $points ce] {
        if {$previous eq "0" && $v ne "0"} { set wake $t; break }
        set previous $v
    }
    if {$wake ne ""} {
        set words [list 0 0]
        for {set i 0} {$i <= 60} {incr i} {
            lappend words [format %.9g [expr {$wake + 0.3e-9 + $i * 50e-12}]] 0
        }
        puts $file "* WAKE TIME POINTS"
        put_pwl $file "vwake wake_points 0" $words
        puts $file "rwake wake_points 0 1meg"
        puts $file ""
    }

    # The clock driver is a _8: behind a _4 the macro decks stopped with a time step too small at
    # the driver's inner node whenever the VDDP logic loading CLK switched at once
    # (doc/notes/convergence.md).
    puts $file "* DRIVERS"
    foreach pin $pins {
        set buffer [expr {$pin eq "clk" ? "sg13g2_buf_8" : "sg13g2_buf_2"}]
        puts $file "xb_$pin [string toupper $pin] s_$pin vdd 0 $buffer"
    }
    close $file
}
