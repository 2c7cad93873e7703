# CELL FRAME
# The cell spans x from -1.8 to 1.8 um and y from 0 to 3.6 um. The VSS rail and its substrate tie
# lie on y = 0 and the VDD rail and its well tie on y = 3.6, half in the cell, so that rows
# mirrored in y share them. Columns mirrored in x share the wordline poly, the M3 wordline and
# the rails.

set half_width 1.8
set height 3.6

source [file join [file dirname [info script]] draw.tcl]

# DEVICES
device cell_pd sg13_lv_nmos 0.5 0.13
device cell_pg sg13_lv_nmos 0.33 0.13
device cell_pu sg13_lv_pmos 0.8 0.26

# CELL
# The replica differs in its cross-coupling band. Its q-side gate poly, shared by the pull-down and the
# pull-up, is strapped to VDD, and the M2 supply lines swap sides to reach it.
proc draw_cell {name variant} {
    global half_width height
    set w $half_width
    set h $height
    set yn 1.13             ;# NMOS row centre
    set yp 2.70             ;# PMOS row centre

    load $name -silent
    box values 0 0 0 0

    # transistors
    place cell_pg xmpg_q  -1.275 $yn
    place cell_pd xmpd_q  -0.255 $yn
    place cell_pd xmpd_qb  0.255 $yn
    place cell_pg xmpg_qb  1.275 $yn
    place cell_pu xmpu_q  -0.32 $yp
    place cell_pu xmpu_qb  0.32 $yp

    # substrate tie and VSS rail
    rect psd -$w -0.15 $w 0.15
    foreach x {-1.2 0 1.2} { contact psc $x 0 }
    rect metal1 -$w -0.15 $w 0.15

    # well tie and VDD rail
    rect nwell -$w 1.84 $w [expr {$h + 0.39}]
    rect nsd -1.55 [expr {$h - 0.15}] 1.55 [expr {$h + 0.15}]
    foreach x {-1.2 0 1.2} { contact nsc $x $h }
    rect metal1 -$w [expr {$h - 0.15}] $w [expr {$h + 0.15}]

    # wordline poly, its contact and the M3 wordline
    # The replica's wordline stops short of both sides so that it never joins a data row.
    if {$variant eq "replica"} { set wl_end [expr {$w - 0.2}] } else { set wl_end $w }
    rect poly -$wl_end 0.385 $wl_end 0.515
    foreach x {-1.275 1.275} { rect poly [expr {$x - 0.065}] 0.385 [expr {$x + 0.065}] 1.0 }
    rect poly -1.0 0.30 -0.70 0.60
    contact pc -0.85 0.45
    rect metal1 -1.10 0.345 -0.60 0.555
    via via1 -0.85 0.45
    rect metal2 -1.08 0.27 -0.62 0.63
    via via2 -0.85 0.45
    if {$variant eq "replica"} { set m3_end [expr {$w - 0.22}] } else { set m3_end $w }
    rect metal3 -$m3_end 0.33 $m3_end 0.57

    # pull-down sources to the VSS rail, pull-up sources to the VDD rail
    rect metal1 -0.08 0.15 0.08 [expr {$yn - 0.18}]
    rect metal1 -0.08 [expr {$yp + 0.33}] 0.08 [expr {$h - 0.15}]

    # bitlines: contact, via and M2 line
    foreach x {-1.53 1.53} {
        rect metal1 [expr {$x - 0.13}] [expr {$yn - 0.18}] [expr {$x + 0.13}] [expr {$yn + 0.18}]
        via via1 $x $yn
        rect metal2 [expr {$x - 0.12}] -0.15 [expr {$x + 0.12}] [expr {$h + 0.15}]
    }

    # storage nodes: access to pull-down bar, and the strap up to the pull-up drain
    rect metal1 -1.15 [expr {$yn - 0.095}] -0.38 [expr {$yn + 0.095}]
    rect metal1 0.38 [expr {$yn - 0.095}] 1.15 [expr {$yn + 0.095}]
    rect metal1 -0.77 $yn -0.56 $yp
    rect metal1 0.56 $yn 0.77 $yp

    # gate polys between the rows
    rect poly -0.32 1.30 -0.19 2.35
    rect poly 0.19 1.30 0.32 2.35

    # q to the qb-side gates (upper slot)
    rect poly 0.105 1.91 0.405 2.21
    contact pc 0.255 2.06
    rect metal1 -0.77 1.93 0.335 2.19

    # q-side gate contact (lower slot)
    rect poly -0.405 1.47 -0.105 1.77
    contact pc -0.255 1.62
    if {$variant eq "replica"} {
        # to VDD through the M2 VDD line
        rect metal1 -0.38 1.49 -0.03 1.75
        via via1 -0.20 1.62
        set vdd_x -0.20
        set vss_x 0.30
    } else {
        # to qb
        rect metal1 -0.335 1.49 0.77 1.75
        set vdd_x 0.30
        set vss_x -0.30
    }

    # M2 supply lines, tied to the rails
    foreach {x y} [list $vss_x 0 $vdd_x $h] {
        rect metal2 [expr {$x - 0.10}] -0.15 [expr {$x + 0.10}] [expr {$h + 0.15}]
        via via1 $x $y
    }

    # PORTS
    if {$variant eq "replica"} { set bitlines {RBL RBLB} } else { set bitlines {BL BLB} }
    port_label metal2 [lindex $bitlines 0] -1.65 0.8 -1.41 0.9
    port_label metal2 [lindex $bitlines 1] 1.41 0.8 1.65 0.9
    port_label metal3 WL -0.5 0.33 -0.3 0.57
    port_label metal1 VDD -1.0 [expr {$h - 0.15}] -0.8 [expr {$h + 0.15}]
    port_label metal1 VSS -1.0 -0.15 -0.8 0.15
    box values -0.72 1.5 -0.6 1.5
    label q c metal1
    box values 0.6 1.3 0.72 1.3
    label qb c metal1

    # abutment box
    box values -$w 0 $w $h
    units internal
    property FIXED_BBOX [box values]
    units microns
    save $name
}

draw_cell bitcell bitcell
draw_cell replica replica

foreach name {bitcell replica} {
    load $name
    select top cell
    drc check
    drc catchup
    puts "drc $name: [drc list count total]"
    gds write $name.gds
}
quit -noprompt
