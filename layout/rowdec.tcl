# ROW FRAME
# A row spans y from 0 to 3.6 um, with the VSS rail on y = 0 and the supply rail on y = 3.6, so
# that rows mirrored in y share them as the array's rows do. The ties sit at the row's left end,
# which lets the devices run close to the rails. Inputs enter from the left on Metal2 bars at
# fixed heights, and the wordline leaves on Metal3 at the right edge, at the height of the
# array's wordline. The timer sources this file for its own rows and stops before the decoder.

set pitch 3.6
set row_width 7.3
set yn0 0.30                ;# NMOS active
set yn1 1.46
set yp0 2.08                ;# PMOS active
set yp1 3.30
set ygate 1.76              ;# gate contacts between the rows
set ync [expr {($yn0 + $yn1) / 2}]
set ypc [expr {($yp0 + $yp1) / 2}]
set ym [expr {$yn0 + 0.1}]          ;# foot of an NMOS contact column
set ytop [expr {$yp1 - 0.1}]        ;# head of a PMOS contact column

# M2 bar heights and the output strip
set bar_a 1.76
set bar_b 1.28
set bar_k 2.30
set bar_iso 0.87
set bar_out 0.45

source [file join [file dirname [info script]] draw.tcl]

# Magic reads a cell's old .mag when it is loaded, so every cell drawn here starts from nothing.
proc new_cell {name} {
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
}

# DEVICES
# Drawn at the origin of a cell of their own without gate contacts or vias, then flattened into
# the row, as in the bitcell.
proc device {name type w l fingers} {
    new_cell $name
    generate $name $type $w $l nf $fingers
}

set wn [expr {$yn1 - $yn0}]
set wp [expr {$yp1 - $yp0}]
foreach fingers {1 2 3 4 5 16} {
    device rowdec_n$fingers sg13_lv_nmos $wn 0.13 $fingers
    device rowdec_p$fingers sg13_lv_pmos $wp 0.13 $fingers
}
device rowdec_clamp sg13_lv_nmos 0.3 0.13 1
device rowdec_load sg13_lv_nmos 0.99 0.13 4

# gate contact with its M1, via and M2 landing
proc gate_contact {x} {
    global ygate
    rect poly [expr {$x - 0.15}] [expr {$ygate - 0.15}] [expr {$x + 0.15}] [expr {$ygate + 0.15}]
    contact pc $x $ygate
    rect metal1 [expr {$x - 0.13}] [expr {$ygate - 0.18}] [expr {$x + 0.13}] [expr {$ygate + 0.18}]
    via via1 $x $ygate
}

# contact column to a rail: VSS below the NMOS, the supply above the PMOS
proc to_vss {x} {
    global ym
    rect metal1 [expr {$x - 0.13}] 0.15 [expr {$x + 0.13}] $ym
}

proc to_supply {x} {
    global ytop pitch
    rect metal1 [expr {$x - 0.13}] $ytop [expr {$x + 0.13}] [expr {$pitch - 0.15}]
}

# column down to a via on the output strip
proc to_output {x top} {
    global bar_out
    rect metal1 [expr {$x - 0.13}] [expr {$bar_out - 0.11}] [expr {$x + 0.13}] $top
    rect metal1 [expr {$x - 0.15}] [expr {$bar_out - 0.11}] [expr {$x + 0.15}] [expr {$bar_out + 0.11}]
    via via1 $x $bar_out
}

proc bar {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# ROW PARTS
# rails, the substrate tie, and the well with its tie where the row has PMOS
proc frame {width well_end} {
    global pitch yn0 yn1 yp0 yp1
    set xr [expr {$width - 0.3}]
    rect metal1 0 -0.15 $xr 0.15
    rect metal1 0 [expr {$pitch - 0.15}] $xr [expr {$pitch + 0.15}]
    rect psd 0.1 $yn0 0.5 $yn1
    foreach y {0.45 0.85 1.25} { contact psc 0.3 $y }
    rect metal1 0.15 0.15 0.45 [expr {$yn1 - 0.07}]
    if {$well_end > 0} {
        rect nwell -0.2 [expr {$yn1 + 0.34}] $well_end [expr {$pitch + 0.39}]
        rect nsd 0.1 $yp0 0.5 $yp1
        foreach y {2.25 2.65 3.05} { contact nsc 0.3 $y }
        rect metal1 0.15 [expr {$yp0 + 0.07}] 0.45 [expr {$pitch - 0.15}]
    }
}

# NAND3 from column c0, inputs a at the output, b, and k at the foot of the stack, its output
# taken on M2 to the gate contact at xin
proc nand3 {c0 xin} {
    global yn1 yp0 ync ypc ygate bar_a bar_b bar_k
    foreach i {1 2 3} { set c$i [expr {$c0 + 0.51 * $i}] }
    set g0 [expr {$c0 + 0.255}]
    set g1 [expr {$c1 + 0.255}]
    set g2 [expr {$c2 + 0.255}]
    foreach g [list $g0 $g1 $g2] tag {a b k} {
        place rowdec_n1 xn$tag $g $ync
        place rowdec_p1 xp$tag $g $ypc
        rect poly [expr {$g - 0.065}] $yn1 [expr {$g + 0.065}] $yp0
        gate_contact $g
    }
    to_vss $c3
    to_supply $c1
    to_supply $c3
    # NMOS c0 round the left end to PMOS c0, then M2 over c2 to the next gate
    rect metal1 0.9 1.07 [expr {$c0 + 0.13}] 1.33
    rect metal1 0.9 1.07 1.1 2.6
    rect metal1 0.9 2.34 [expr {$c0 + 0.13}] 2.6
    foreach x [list $c0 $c2] { via via1 $x 2.85 }
    rect metal2 [expr {$c0 - 0.15}] 2.75 [expr {$xin + 0.1}] 2.95
    rect metal2 [expr {$xin - 0.1}] [expr {$ygate - 0.15}] [expr {$xin + 0.1}] 2.95
    # input bars
    bar $bar_a 0 [expr {$g0 + 0.15}]
    bar $bar_b 0 [expr {$g1 + 0.1}]
    rect metal2 [expr {$g1 - 0.1}] [expr {$bar_b - 0.1}] [expr {$g1 + 0.1}] [expr {$ygate + 0.15}]
    bar $bar_k 0 [expr {$g2 + 0.1}]
    rect metal2 [expr {$g2 - 0.1}] [expr {$ygate - 0.15}] [expr {$g2 + 0.1}] [expr {$bar_k + 0.1}]
}

# Inverter from column d0 with its own finger counts on each side. Even columns go to the rails
# and odd ones carry the output, or also go to the rails for a gate load. The gates join in a poly
# bar, contacted beside d0 where no column crosses. Returns the output columns.
proc inverter {d0 n_fingers p_fingers {mode out}} {
    global yn1 yp0 ync ypc ygate ytop
    if {$n_fingers > 0} {
        place rowdec_n$n_fingers xninv [expr {$d0 + 0.255 * $n_fingers}] $ync
    }
    if {$p_fingers > 0} {
        place rowdec_p$p_fingers xpinv [expr {$d0 + 0.255 * $p_fingers}] $ypc
    }
    set fingers [expr {max($n_fingers, $p_fingers)}]
    for {set i 0} {$i < $fingers} {incr i} {
        set g [expr {$d0 + 0.255 + 0.51 * $i}]
        set bottom [expr {$i < $n_fingers ? $yn1 : $ygate}]
        set top [expr {$i < $p_fingers ? $yp0 : $ygate}]
        rect poly [expr {$g - 0.065}] $bottom [expr {$g + 0.065}] $top
    }
    set xin [expr {$d0 - 0.05}]
    rect poly [expr {$xin - 0.15}] [expr {$ygate - 0.15}] [expr {$d0 + 0.51 * $fingers - 0.19}] [expr {$ygate + 0.15}]
    gate_contact $xin
    set outputs {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$d0 + 0.51 * $i}]
        if {$i % 2 == 0 || $mode eq "tie"} {
            if {$i <= $n_fingers} { to_vss $x }
            if {$i <= $p_fingers} { to_supply $x }
        } else {
            to_output $x [expr {$i <= $p_fingers ? $ytop : $yn1 - 0.07}]
            lappend outputs $x
        }
    }
    return $outputs
}

# abutment box
proc finish {name width} {
    global pitch
    box values 0 0 $width $pitch
    units internal
    property FIXED_BBOX [box values]
    units microns
    save $name
}

# ROW CELLS
# The driver is a NAND3, a three-finger inverter and the wordline clamp on ISO; the predecoder a
# NAND3 and a four-finger inverter. Both start the NAND3 at c0 and the inverter at d0.
set c0 1.6
set d0 [expr {$c0 + 1.53 + 0.9}]

proc draw_driver {name} {
    global c0 d0 row_width bar_out bar_iso ync ygate
    new_cell $name
    set d_last [expr {$d0 + 0.51 * 3}]
    frame $row_width [expr {$d_last + 0.46}]
    nand3 $c0 [expr {$d0 - 0.05}]
    set outputs [inverter $d0 3 3]

    # clamp
    set cs [expr {$d_last + 0.6}]
    set cd [expr {$cs + 0.51}]
    set gc [expr {$cs + 0.255}]
    place rowdec_clamp xclamp $gc $ync
    rect poly [expr {$gc - 0.065}] $ync [expr {$gc + 0.065}] $ygate
    gate_contact $gc
    rect metal1 [expr {$cs - 0.13}] 0.15 [expr {$cs + 0.13}] $ync
    to_output $cd $ync
    bar $bar_iso 0 [expr {$gc + 0.1}]
    rect metal2 [expr {$gc - 0.1}] [expr {$bar_iso - 0.1}] [expr {$gc + 0.1}] [expr {$ygate + 0.15}]

    # the wordline: M2 strip over the drains, M3 to the right edge
    set d1 [lindex $outputs 0]
    bar $bar_out [expr {$d1 - 0.15}] [expr {$cd + 0.15}]
    foreach x [concat $outputs $cd] { via via2 $x $bar_out }
    rect metal3 [expr {$d1 - 0.15}] 0.33 $row_width 0.57
    finish $name $row_width
}

proc draw_predecoder {name} {
    global c0 d0 row_width bar_out
    new_cell $name
    frame $row_width [expr {$d0 + 0.51 * 4 + 0.46}]
    nand3 $c0 [expr {$d0 - 0.05}]
    set outputs [inverter $d0 4 4]
    bar $bar_out 0 [expr {[lindex $outputs end] + 0.15}]
    finish $name $row_width
}

# an inverter alone, input on bar a and output on the output strip, or a gate load without output
proc draw_gate {name n_fingers p_fingers {mode out}} {
    global bar_a bar_out
    set d0 2.0
    set fingers [expr {max($n_fingers, $p_fingers)}]
    set width [expr {$d0 + 0.51 * $fingers + 1.0}]
    new_cell $name
    frame $width [expr {$p_fingers > 0 ? $d0 + 0.51 * $p_fingers + 0.46 : 0}]
    set outputs [inverter $d0 $n_fingers $p_fingers $mode]
    bar $bar_a 0 [expr {$d0 + 0.1}]
    if {$mode eq "out"} {
        bar $bar_out 0 [expr {[lindex $outputs end] + 0.15}]
    }
    finish $name $width
}

# STACKING
# Rows are placed with their left edge on x = 0 and odd rows mirrored in y. Bus lines run in M3
# left of the rows, in the order given from the rows outwards, and each bar runs on from its
# row's left edge to its line, which it joins through a via.
proc row_y {row y} {
    global pitch
    if {$row % 2} { return [expr {($row + 1) * $pitch - $y}] }
    return [expr {$row * $pitch + $y}]
}

proc place_row {cell name row} {
    global pitch
    set flip [expr {$row % 2}]
    set y [expr {($row + $flip) * $pitch}]
    box values 0 $y 0 $y
    getcell $cell [lindex {0 v} $flip] child 0 0 parent 0um ${y}um
    identify $name
}

proc bus {lines} {
    global line_x
    set index 0
    foreach line $lines {
        set line_x($line) [expr {-0.8 - 0.9 * $index}]
        incr index
    }
    return [expr {-0.8 - 0.9 * [llength $lines]}]
}

# taps: a list of row, bar height and net
proc tap_lines {taps} {
    global line_x tap_y
    foreach {row height net} $taps {
        set y [row_y $row $height]
        set x $line_x($net)
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] 0 [expr {$y + 0.1}]
        via via2 $x $y
        lappend tap_y($net) $y
    }
    foreach net [array names tap_y] {
        set ys [lsort -real $tap_y($net)]
        set x $line_x($net)
        set y1 [expr {[lindex $ys 0] - 0.15}]
        set y2 [expr {max([lindex $ys end] + 0.15, $y1 + 0.7)}]
        rect metal3 [expr {$x - 0.12}] $y1 [expr {$x + 0.12}] $y2
    }
}

# M1 rails run left under the bus to a vertical M2 strap for each supply. rails maps each row
# boundary from the bottom to its supply.
proc straps {bottom_row rails strap_name} {
    global pitch
    upvar $strap_name strap_x
    set left 0
    foreach net [array names strap_x] { set left [expr {min($left, $strap_x($net) - 0.3)}] }
    set r $bottom_row
    foreach net $rails {
        set y [expr {$r * $pitch}]
        set x $strap_x($net)
        rect metal1 $left [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
        via via1 $x $y
        incr r
    }
    set y_bottom [expr {$bottom_row * $pitch}]
    set y_top [expr {($r - 1) * $pitch}]
    foreach net [array names strap_x] {
        set x $strap_x($net)
        rect metal2 [expr {$x - 0.3}] [expr {$y_bottom - 0.15}] [expr {$x + 0.3}] [expr {$y_top + 0.15}]
        port_label metal2 $net [expr {$x - 0.3}] [expr {$y_bottom + 1.0}] [expr {$x + 0.3}] [expr {$y_bottom + 1.3}]
    }
}

proc line_port {net} {
    global line_x tap_y
    set x $line_x($net)
    set y [lindex [lsort -real $tap_y($net)] 0]
    port_label metal3 $net [expr {$x - 0.12}] [expr {$y - 0.1}] [expr {$x + 0.12}] [expr {$y + 0.1}]
}

proc check_and_write {cells top} {
    foreach name $cells {
        load $name
        select top cell
        drc check
        drc catchup
        puts "drc $name: [drc list count total]"
    }
    load $top
    gds write $top.gds
}

draw_driver wldriver
draw_predecoder wlpredec
draw_gate wladdrinv 2 2

if {[info exists row_library_only]} { return }

# ROWDEC
# Driver rows 0 to 15 beside the array's rows, predecoder rows below them, address inverters
# at the bottom. Odd rows are mirrored in y.
set rows 16
set predecode_rows {plo0 plo1 plo2 plo3 phi0 phi1 phi2 phi3}
set address_rows {A0 A1 A2 A3}
set lines {plo0 plo1 plo2 plo3 phi0 phi1 phi2 phi3 KILL_N ISO WLEN a0_n a1_n a2_n a3_n A0 A1 A2 A3}

new_cell rowdec
set bus_left [bus $lines]

proc complement {address} { return "a[string index $address 1]_n" }

set taps {}
for {set r 0} {$r < $rows} {incr r} {
    place_row wldriver xdrv$r $r
    lappend taps $r $bar_a plo[expr {$r % 4}] $r $bar_b phi[expr {$r / 4}] $r $bar_k KILL_N $r $bar_iso ISO
}
set r -1
foreach line $predecode_rows {
    place_row wlpredec xpre_$line $r
    set j [string index $line 3]
    if {[string match plo* $line]} { set high A1; set low A0 } else { set high A3; set low A2 }
    if {$j & 2} { set b $high } else { set b [complement $high] }
    if {$j & 1} { set k $low } else { set k [complement $low] }
    lappend taps $r $bar_a WLEN $r $bar_b $b $r $bar_k $k $r $bar_out $line
    incr r -1
}
foreach line $address_rows {
    place_row wladdrinv xinv_$line $r
    lappend taps $r $bar_a $line $r $bar_out [complement $line]
    incr r -1
}
set bottom_row [expr {$r + 1}]
tap_lines $taps

# SUPPLY STRAPS
set strap_x(VSS) [expr {$bus_left - 0.6}]
set strap_x(VDDP) [expr {$bus_left - 1.6}]
set rails {}
for {set r $bottom_row} {$r <= $rows} {incr r} {
    lappend rails [expr {$r % 2 ? "VDDP" : "VSS"}]
}
straps $bottom_row $rails strap_x

# PORTS
foreach net {A0 A1 A2 A3 WLEN KILL_N ISO} { line_port $net }
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r 0.45]
    port_label metal3 WL$r [expr {$row_width - 0.3}] [expr {$y - 0.12}] $row_width [expr {$y + 0.12}]
}

save rowdec
check_and_write {wldriver rowdec} rowdec
quit -noprompt
