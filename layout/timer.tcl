# TIMER FRAME
# The timer is a stack of rows in the decoder's frame, with its bus on the left. Its RWL driver is
# the decoder's own driver cell and leaves RWL on Metal3 at the right edge, so the macro places
# the timer mirrored in x beside the replica column's RWL strap.
set row_library_only 1
source [file join [file dirname [info script]] rowdec.tcl]

# NAND2 AND NOR2
# The inputs alternate in pairs (a b b a ...), so that each inner pair of gates shares a poly bar
# contacted over the column between them. The a contacts join in M3 and the b contacts in M2 by
# their bar, and the parts of the series stack join in M2. The output leaves on the strip, and
# its PMOS side comes down at the right end. The roles list the columns from c0; a gate has an
# NMOS where both of its columns have an NMOS role.
proc draw_two_input {name n_roles p_roles a_contacts b_contacts stack_y out_y} {
    global yn1 yp0 ync ypc ygate bar_a bar_b bar_out
    new_cell $name
    set c0 1.6
    set columns [llength $p_roles]
    set c_last [expr {$c0 + 0.51 * ($columns - 1)}]
    set width [expr {$c_last + 1.2}]
    frame $width [expr {$c_last + 0.46}]
    set n_gates [expr {[llength $n_roles] - 1}]
    for {set i 0} {$i < $columns - 1} {incr i} {
        set g [expr {$c0 + 0.255 + 0.51 * $i}]
        place rowdec_p1 xp$i $g $ypc
        if {$i < $n_gates} {
            place rowdec_n1 xn$i $g $ync
            rect poly [expr {$g - 0.065}] $yn1 [expr {$g + 0.065}] $yp0
        } else {
            rect poly [expr {$g - 0.065}] [expr {$ygate - 0.15}] [expr {$g + 0.065}] $yp0
        }
    }

    # Contacts are given as gate or column numbers: g on a gate, c over a poly bar that joins
    # the two gates beside a column.
    set a_x {}
    foreach contact [concat $a_contacts $b_contacts] {
        set index [string range $contact 1 end]
        if {[string index $contact 0] eq "g"} {
            set x [expr {$c0 + 0.255 + 0.51 * $index}]
        } else {
            set x [expr {$c0 + 0.51 * $index}]
            rect poly [expr {$x - 0.32}] [expr {$ygate - 0.15}] [expr {$x + 0.32}] [expr {$ygate + 0.15}]
        }
        gate_contact $x
        if {[lsearch $a_contacts $contact] >= 0} { lappend a_x $x } else { lappend b_x $x }
    }

    # input a: the first contact on its bar, the others on M2 pads, joined in M3
    bar $bar_a 0 [expr {[lindex $a_x 0] + 0.15}]
    foreach x [lrange $a_x 1 end] {
        rect metal2 [expr {$x - 0.3}] [expr {$ygate - 0.13}] [expr {$x + 0.3}] [expr {$ygate + 0.13}]
    }
    foreach x $a_x { via via2 $x $ygate }
    rect metal3 [expr {[lindex $a_x 0] - 0.15}] [expr {$ygate - 0.12}] [expr {[lindex $a_x end] + 0.15}] [expr {$ygate + 0.12}]

    # input b: its bar, with a riser to each contact
    bar $bar_b 0 [expr {[lindex $b_x end] + 0.1}]
    foreach x $b_x {
        rect metal2 [expr {$x - 0.1}] [expr {$bar_b - 0.1}] [expr {$x + 0.1}] [expr {$ygate + 0.15}]
    }

    # rails, the stack's inner node, and the output
    set link [expr {$c_last + 0.5}]
    set stack {}
    set p_out {}
    foreach side {n p} {
        set i 0
        foreach role [set ${side}_roles] {
            set x [expr {$c0 + 0.51 * $i}]
            switch -- $role {
                rail { if {$side eq "n"} { to_vss $x } else { to_supply $x } }
                stack { lappend stack $x; via via1 $x $stack_y }
                out {
                    if {$side eq "n"} { to_output $x [expr {$yn1 - 0.07}] } else { lappend p_out $x; via via1 $x $out_y }
                }
            }
            incr i
        }
    }
    bar $stack_y [expr {[lindex $stack 0] - 0.15}] [expr {[lindex $stack end] + 0.15}]
    bar $out_y [expr {[lindex $p_out 0] - 0.15}] [expr {$link + 0.1}]
    rect metal2 [expr {$link - 0.1}] [expr {$bar_out - 0.1}] [expr {$link + 0.1}] [expr {$out_y + 0.1}]
    bar $bar_out 0 [expr {$link + 0.1}]
    finish $name $width
}

# RWL GATE LOAD
# Two NMOS of four fingers on RWL, one with its diffusions on VSS and one on VDDP, for the access
# gates that RWL lacks against a wordline. Their gates share one poly bar, contacted at the
# right end, so the VDDP columns can cross it.
proc draw_rwl_load {name} {
    global yn1 ync ygate bar_a pitch
    new_cell $name
    set d0 2.0
    set e0 [expr {$d0 + 2.04 + 0.6}]
    set pad [expr {$e0 + 2.04 + 0.45}]
    set width [expr {$pad + 0.8}]
    frame $width 0
    place rowdec_load xlo [expr {$d0 + 1.02}] $ync
    place rowdec_load xhi [expr {$e0 + 1.02}] $ync
    set top [expr {$ync + 0.4}]
    foreach base [list $d0 $e0] {
        for {set i 0} {$i < 4} {incr i} {
            set g [expr {$base + 0.255 + 0.51 * $i}]
            rect poly [expr {$g - 0.065}] $top [expr {$g + 0.065}] $ygate
        }
    }
    rect poly [expr {$d0 + 0.19}] [expr {$ygate - 0.15}] [expr {$pad + 0.15}] [expr {$ygate + 0.15}]
    gate_contact $pad
    bar $bar_a 0 [expr {$pad + 0.15}]
    for {set i 0} {$i <= 4} {incr i} {
        set x [expr {$d0 + 0.51 * $i}]
        rect metal1 [expr {$x - 0.13}] 0.15 [expr {$x + 0.13}] [expr {$ync + 0.2}]
        set x [expr {$e0 + 0.51 * $i}]
        rect metal1 [expr {$x - 0.13}] [expr {$ync - 0.2}] [expr {$x + 0.13}] [expr {$pitch - 0.15}]
    }
    finish $name $width
}

# WIRE LOAD
# Eight fingers along the row, on Metal2 and Metal3 alternately between the net and VSS, so
# that each net finger has VSS beside it and over or under it. The net joins on an M2
# spine at the left edge, which its bar meets, and VSS on an M2 and M1 spine at the right edge
# between the two rails, both VSS. The finger length sets the capacitance.
proc draw_wire_load {name length} {
    global pitch
    new_cell $name
    set left 0.3
    set right [expr {$left + $length}]
    set spine [expr {$right + 0.45}]
    set width [expr {$spine + 0.45}]
    rect metal1 0 -0.15 [expr {$spine + 0.15}] 0.15
    rect metal1 0 [expr {$pitch - 0.15}] [expr {$spine + 0.15}] [expr {$pitch + 0.15}]
    rect metal1 [expr {$spine - 0.15}] 0 [expr {$spine + 0.15}] $pitch
    rect metal2 0 0.125 $left 3.435
    rect metal2 [expr {$spine - 0.15}] 0.125 [expr {$spine + 0.15}] 3.435
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {0.24 + 0.44 * $k}]
        set y1 [expr {$y - 0.115}]
        set y2 [expr {$y + 0.115}]
        if {$k % 2} {
            rect metal2 [expr {$left + 0.3}] $y1 [expr {$spine + 0.15}] $y2
            via via1 $spine $y
            rect metal3 0 $y1 $right $y2
            via via2 0.15 $y
        } else {
            rect metal2 0 $y1 $right $y2
            rect metal3 0 $y1 [expr {$spine + 0.15}] $y2
            via via2 $spine $y
        }
    }
    finish $name $width
}

draw_gate timer_det 1 5
draw_gate timer_kill 4 2
draw_gate timer_saen 3 2
draw_gate timer_sae 5 16
draw_gate timer_preload 2 2 tie
# NAND2 of two fingers an input. NOR2 of three PMOS fingers an input in series and one NMOS each.
draw_two_input timer_nand {out stack rail stack out} {out rail out rail out} {g0 g3} {c2} 0.87 2.85
draw_two_input timer_nor {out rail out} {rail stack out stack rail stack out} {g0 c4} {c2 g5} 2.45 2.95
draw_rwl_load timer_rwlload
# The lengths give rpre the 29.8 fF of the heaviest data predecode line (phi3), and RWL, with the
# replica column's 5.5 fF, the 22.3 fF of a data wordline, both as extracted.
draw_wire_load timer_rwlwire 1.6
draw_wire_load timer_prewire 5.6
set bar_w 1.12

# TIMER
# From the bottom: the RWL predecoder and driver, the RBL detector, the kill, SAE and Q enable
# stages (the last two on VDD), the dummy gate loads of the predecode line and of RWL, and their
# wire loads.
new_cell timer
set rows {
    wlpredec      xrpre   {a RWLEN b VDDP k VDDP out rpre}
    wldriver      xrwl    {a rpre b rpre k VDDP iso ISO out RWL}
    timer_det     xdet    {a RBL out det}
    timer_kill    xkill   {a det out KILL_N}
    timer_saen    xsaen   {a det out sae_n}
    timer_sae     xsae    {a sae_n out SAE}
    timer_nand    xsaeqn  {a det b ISO_N out SAEQ_N}
    timer_nor     xsaeq   {a sae_n b ISO out SAEQ}
    timer_preload xpload  {a rpre}
    timer_rwlload xrload  {a RWL}
    timer_rwlwire xrwire  {w RWL}
    timer_prewire xpwire  {w rpre}
}
set bus_left [bus {rpre RWL det sae_n VDDP RWLEN ISO RBL KILL_N SAE ISO_N SAEQ_N SAEQ}]

set taps {}
set r 0
foreach {cell name pins} $rows {
    place_row $cell $name $r
    foreach {pin net} $pins { lappend taps $r [set bar_$pin] $net }
    incr r
}
set top_row $r

# RWL also leaves on the left, along the driver's output strip, for the gate load.
set y [row_y 1 $bar_out]
bar $y 0 [expr {$d0 + 0.51}]
tap_lines $taps

# SUPPLY STRAPS
# The VDDP strap is nearest the bus, and a bar below the rows ties the tied-on inputs to it.
set strap_x(VDDP) [expr {$bus_left - 0.6}]
set strap_x(VSS) [expr {$bus_left - 1.6}]
set strap_x(VDD) [expr {$bus_left - 2.6}]
straps 0 {VSS VDDP VSS VDDP VSS VDDP VSS VDD VSS VDDP VSS VSS VSS} strap_x
set x $line_x(VDDP)
rect metal3 [expr {$x - 0.12}] -0.75 [expr {$x + 0.12}] [expr {$bar_b + 0.1}]
rect metal2 [expr {$strap_x(VDDP) - 0.3}] -0.75 [expr {$x + 0.15}] -0.45
rect metal2 [expr {$strap_x(VDDP) - 0.3}] -0.75 [expr {$strap_x(VDDP) + 0.3}] 0
via via2 $x -0.6

# PORTS
foreach net {RWLEN RBL ISO ISO_N SAE KILL_N SAEQ SAEQ_N} { line_port $net }
set y [row_y 1 0.45]
port_label metal3 RWL [expr {$row_width - 0.3}] [expr {$y - 0.12}] $row_width [expr {$y + 0.12}]
# internal nodes that benches probe
foreach net {det sae_n rpre} {
    set x $line_x($net)
    set y [lindex [lsort -real $tap_y($net)] 0]
    box values [expr {$x - 0.12}] $y [expr {$x + 0.12}] $y
    label $net c metal3
}

save timer
check_and_write {timer_nand timer_nor timer_rwlload timer_rwlwire timer_prewire timer} timer
quit -noprompt
