# CELL FRAME
# One column, x from -1.8 to 1.8 um as in the bitcell, from y = 0 down. The cell has two parts.
# The upper part sits between the precharge and the sense amplifier: the precharge-gate logic
# next to the precharge, then the data and weak-leg devices on BL and BLB with their enables.
# The lower part sits below the sense amplifier: the weak-leg mirror, its reference and the D
# inverter. The sense amplifier is placed in the opening between them, so the bitlines end at
# its isolation devices after crossing only the upper part. D, D_N and sink cross the opening on
# Metal4, which the sense amplifier leaves free at x = -1.0, 0 and 1.0 um.

set half_width 1.8
set bitline_x 1.53

source [file join [file dirname [info script]] draw.tcl]

# Magic would load the views of an earlier run and paint over them.
foreach view [glob -nocomplain writedrv.mag writedrv_*.mag] { file delete -force $view }

# height of the opening, from the sense amplifier's abutment box
load senseamp
units internal
box values {*}[property FIXED_BBOX]
units microns
lassign [box values] - sense_bottom - sense_top
set opening [expr {$sense_top - $sense_bottom}]

# DEVICES
# Inside a group the coordinates pass through the group's mirror and offset (see group_frame).
set sx 1
set sy 1
set oy 0

proc group_frame {mirror_x mirror_y y} {
    global sx sy oy
    set sx [expr {$mirror_x ? -1 : 1}]
    set sy [expr {$mirror_y ? -1 : 1}]
    set oy $y
}

proc tx {x} { global sx; return [expr {$sx * $x}] }
proc ty {y} { global sy oy; return [expr {$oy + $sy * $y}] }

proc nfet {name w l x y} { fet writedrv $name sg13_lv_nmos $w $l [tx $x] [ty $y] }
proc pfet {name w l x y} { fet writedrv $name sg13_lv_pmos $w $l [tx $x] [ty $y] }

proc grect {type x1 y1 x2 y2} {
    set a [tx $x1]
    set b [tx $x2]
    set c [ty $y1]
    set d [ty $y2]
    rect $type [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}

proc gcontact {type x y} { contact $type [tx $x] [ty $y] }
proc gvia {type x y} { via $type [tx $x] [ty $y] }

# poly pad with its contact and a Metal1 pad
proc gate_contact {x y} {
    grect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    gcontact pc $x $y
    grect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
}

# vias up from Metal1, each with a pad of minimum area on the metals between
proc pad {type x y} {
    grect $type [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via12 {x y} {
    gvia via1 $x $y
    pad metal2 $x $y
}

proc via13 {x y} {
    via12 $x $y
    gvia via2 $x $y
    pad metal3 $x $y
}

proc via14 {x y} {
    via13 $x $y
    gvia via3 $x $y
    pad metal4 $x $y
}

proc via24 {x y} {
    pad metal2 $x $y
    gvia via2 $x $y
    pad metal3 $x $y
    gvia via3 $x $y
    pad metal4 $x $y
}

proc vline {type x1 x2 y1 y2} { rect $type $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}] }

proc strip {type y x1 x2} {
    grect $type $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}]
}

proc rail {tie y} {
    global half_width
    set w $half_width
    grect $tie -1.55 [expr {$y - 0.15}] 1.55 [expr {$y + 0.15}]
    set contact [expr {$tie eq "psd" ? "psc" : "nsc"}]
    foreach x {-1.2 -0.6 0 0.6 1.2} { gcontact $contact $x $y }
    grect metal1 -$w [expr {$y - 0.15}] $w [expr {$y + 0.15}]
}

set w $half_width
load writedrv -silent
box values 0 0 0 0

# UPPER PART
# From the top: the precharge-gate logic of BLB, that of BL (the same group turned by 180
# degrees, sharing the VSS rail), the full-write and weak-leg rows, and their enables. PCB_BL
# and PCB_BLB stay short, because they switch in every access.

# PCB_BL and PCB_BLB from the precharge above, down to Metal4
# The landing keeps the width of the precharge's lines, clear of its EQ_N via pad.
foreach sign {-1 1} {
    grect metal2 [expr {$sign * 0.33}] -0.45 [expr {$sign * 0.57}] 0
    via24 [expr {$sign * 0.5}] -0.45
}

# PRECHARGE-GATE GROUP
# Group coordinates: y = 0 at the bottom of the PMOS row, VDD rail above, VSS rail below. The
# N-well runs to the group's edge.
# The PMOS pull-ups take PRE, WEN and ISO_N from Metal3 lines above the row. Between the rows:
# pbl_x, PCB, ibl_x, and the data input from its Metal4 line.
proc precharge_gate {side data} {
    global w
    set pcb PCB_$side
    set s [string tolower $side]

    pfet xpd$s 0.8 0.13 -1.275 0.4
    pfet xpw$s 0.8 0.13 -0.765 0.4
    pfet xpp$s 0.8 0.13 -0.255 0.4
    pfet xpi$s 0.5 0.13 0.765 0.25
    nfet xnd$s 0.5 0.13 -1.275 -1.67
    nfet xnw$s 0.5 0.13 -0.765 -1.67
    nfet xnp$s 0.8 0.13 0.255 -1.82
    nfet xni$s 0.8 0.13 0.765 -1.82

    # PRE, WEN and ISO_N from their lines
    set a1 1.07
    set a2 1.67
    set a3 2.27
    grect poly -0.32 0.8 -0.19 $a1
    gate_contact -0.255 $a1
    via13 -0.255 $a1
    grect poly -0.83 -1.67 -0.70 $a2
    grect poly -0.83 [expr {$a2 - 0.15}] -0.40 [expr {$a2 + 0.15}]
    gate_contact -0.55 $a2
    via13 -0.55 $a2
    grect poly 0.70 -1.82 0.83 0.77
    grect poly 0.40 0.62 0.75 0.92
    gcontact pc 0.55 0.77
    grect metal1 0.40 0.61 0.70 [expr {$a3 + 0.15}]
    via13 0.55 $a3
    foreach y [list $a1 $a2 $a3] { strip metal3 $y -$w $w }

    # the PRE gates of the two rows meet in a poly jog
    grect poly -0.32 -0.515 -0.19 0.4
    grect poly -0.32 -0.515 0.32 -0.385
    grect poly 0.19 -1.82 0.32 -0.385

    # data input, straight through both rows
    grect poly -1.34 -1.67 -1.21 0.4
    gate_contact -1.275 -1.15
    grect metal1 -1.425 -1.31 -0.85 -0.99
    via14 -1.0 -1.15

    # pbl_x, PCB and ibl_x
    grect metal1 -1.66 -0.40 -0.38 -0.14
    foreach x {-1.53 -0.51} { grect metal1 [expr {$x - 0.13}] -0.27 [expr {$x + 0.13}] 0.4 }
    grect metal1 -0.13 -0.84 1.15 -0.58
    grect metal1 -0.13 -0.71 0.13 0.4
    grect metal1 0.38 -0.71 0.64 0.25
    grect metal1 0.89 -1.82 1.15 -0.71
    via14 0.5 -0.71
    grect metal1 -0.64 -1.28 0.64 -1.02
    grect metal1 -0.64 -1.67 -0.38 -1.15
    grect metal1 0.38 -1.82 0.64 -1.15

    # supplies
    rail nsd 2.77
    foreach {x y} {-1.02 0.4 1.02 0.25} { grect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 2.77 }
    grect nwell -2.0 -0.6 2.0 3.25
    rail psd -2.72
    foreach {x y} {-1.53 -1.67 0.0 -1.82} { grect metal1 [expr {$x - 0.13}] -2.72 [expr {$x + 0.13}] $y }
}

set y_group_blb -3.4
group_frame 0 0 $y_group_blb
precharge_gate BLB D_N
set y_group_bl [expr {$y_group_blb - 5.44}]
group_frame 1 1 $y_group_bl
precharge_gate BL D
group_frame 0 0 0
set group_bottom [expr {$y_group_bl - 3.25}]

# The well runs up into the precharge's, which ends 0.15 um above the edge.
rect nwell -2.0 [expr {$y_group_blb + 3.25}] 2.0 0.15

# PRE, WEN and ISO_N of the two groups joined on Metal4, clear of the bitlines' Metal2
foreach {x level} {1.55 1.07 0 1.67 -1.55 2.27} {
    set y_top [expr {$y_group_blb + $level}]
    set y_bottom [expr {$y_group_bl - $level}]
    foreach y [list $y_top $y_bottom] { via via3 $x $y }
    rect metal4 [expr {$x - 0.1}] [expr {$y_bottom - 0.15}] [expr {$x + 0.1}] [expr {$y_top + 0.15}]
}

# FULL WRITE AND WEAK LEG
# full-write devices, sharing write_foot
set yw1 [expr {$group_bottom - 1.0}]
nfet xdata_bl 1 0.13 -0.255 $yw1
nfet xdata_blb 1 0.13 0.255 $yw1

# D_N and D between the rows, each up to its Metal4 line
set yg1 [expr {$yw1 - 0.81}]
foreach x {-1 1} {
    gate_contact [expr {$x * 0.255}] $yg1
    grect metal1 [expr {$x * 0.105}] [expr {$yg1 - 0.16}] [expr {$x * 1.15}] [expr {$yg1 + 0.16}]
    via14 [expr {$x * 1.0}] $yg1
}

# weak-leg devices, sharing steer, on the same gate poly
set yw2 [expr {$yw1 - 1.37}]
nfet xweak_bl 0.5 0.13 -0.255 $yw2
nfet xweak_blb 0.5 0.13 0.255 $yw2
foreach x {-0.255 0.255} { grect poly [expr {$x - 0.065}] $yw2 [expr {$x + 0.065}] $yw1 }

# bitlines: contacts strapped in Metal1 to the Metal2 lines, which carry on to the sense amplifier
foreach sign {-1 1} {
    set x [expr {$sign * $bitline_x}]
    foreach y [list $yw1 $yw2] {
        grect metal1 [expr {$sign * 0.38}] [expr {$y - 0.15}] [expr {$sign * 1.68}] [expr {$y + 0.15}]
        gvia via1 $x $y
    }
}

# enables: the write foot on the left, the weak-leg switch on the right
set w3_top [expr {$yw2 - 0.79}]
set yw3 [expr {$w3_top - 1.0}]
set yw3e [expr {$w3_top - 0.75}]
nfet xen 1.5 0.13 -0.8 $yw3e
nfet xweak_en 2 0.13 0.255 $yw3

# write_foot from the full-write row over to the foot, on Metal2
set yj [expr {($yw2 - 0.25 + $w3_top) / 2}]
gvia via1 0 $yw1
grect metal2 -0.1 $yj 0.1 [expr {$yw1 + 0.15}]
grect metal2 -0.645 [expr {$yj - 0.1}] 0.1 [expr {$yj + 0.1}]
grect metal2 -0.645 [expr {$yw3e - 0.15}] -0.445 $yj
gvia via1 -0.545 $yw3e

# steer down from the weak row
grect metal1 -0.13 $yw3 0.13 $yw2

# sink to its Metal4 line, WWEN and WDEN to their Metal3 lines
set w3_bottom [expr {$yw3 - 1.0}]
set s1 [expr {$w3_bottom - 0.27}]
set s2 [expr {$s1 - 0.6}]
set s3 [expr {$s2 - 0.6}]
grect metal1 0.38 $s1 0.64 $yw3
grect metal1 -0.16 [expr {$s1 - 0.16}] 0.64 [expr {$s1 + 0.16}]
via14 0 $s1

grect poly 0.19 [expr {$s2 - 0.15}] 0.32 $w3_bottom
grect poly 0.19 [expr {$s2 - 0.15}] 0.85 [expr {$s2 + 0.15}]
gate_contact 0.7 $s2
via13 0.7 $s2
strip metal3 $s2 -$w $w

grect poly -0.865 [expr {$s3 - 0.15}] -0.735 [expr {$yw3e - 0.75}]
grect poly -0.865 [expr {$s3 - 0.15}] -0.3 [expr {$s3 + 0.15}]
gate_contact -0.45 $s3
via13 -0.45 $s3
strip metal3 $s3 -$w $w

# VSS rail with the substrate tie
set y_vss_upper [expr {$s3 - 0.5}]
rail psd $y_vss_upper
grect metal1 -1.185 $y_vss_upper -0.925 $yw3e

set upper_bottom [expr {$y_vss_upper - 0.45}]
foreach x [list -$bitline_x $bitline_x] {
    grect metal2 [expr {$x - 0.12}] $upper_bottom [expr {$x + 0.12}] 0
}

# LOWER PART
# From the top: the weak-leg mirror, and the D inverter with the reference.
set lower_top [expr {$upper_bottom - $opening}]

# WEAK-LEG MIRROR
# Six fingers of 1 um by 1 um in three rows, the diode's above and below the sink's, on gate
# polys that run through all three rows. VBN is taken from the diode drains to the gates in the
# gaps between the rows.
set ya [expr {$lower_top - 0.85}]
set yb [expr {$ya - 1.62}]
set yc [expr {$yb - 1.62}]
nfet xdiode_a 1 1 -0.69 $ya
nfet xdiode_b 1 1 0.69 $ya
nfet xsink_a 1 1 -0.69 $yb
nfet xsink_b 1 1 0.69 $yb
nfet xdiode_c 1 1 -0.69 $yc
nfet xdiode_d 1 1 0.69 $yc
foreach x {-0.69 0.69} { rect poly [expr {$x - 0.5}] $yc [expr {$x + 0.5}] $ya }
foreach {y_gap y_drain} [list [expr {($ya + $yb) / 2}] $ya [expr {($yb + $yc) / 2}] $yc] {
    foreach x {-0.69 0.69} { contact pc $x $y_gap }
    rect metal1 -0.84 [expr {$y_gap - 0.16}] 0.84 [expr {$y_gap + 0.16}]
    vline metal1 -0.13 0.13 $y_gap $y_drain
}
via14 0 $yb

set y_vss_mirror [expr {$yc - 1.0}]
rail psd $y_vss_mirror
foreach x {-1.38 1.38} { vline metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $ya $y_vss_mirror }

# D INVERTER, CLAMP AND REFERENCE
# The reference PMOS is drawn as the cell's pull-up, by the same generator with the same gate
# direction and contact spacing, in an N-well of its own on VDDP with the inverter's PMOS.
set top_d [expr {$y_vss_mirror - 0.5}]
set yd [expr {$top_d - 0.37}]
nfet xdn_n 0.74 0.13 -0.9 $yd
nfet xclamp 0.5 0.13 0.9 [expr {$top_d - 0.25}]
foreach x {-0.645 0.645} { vline metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $yd $y_vss_mirror }
set d_bottom [expr {$top_d - 0.74}]
set ld [expr {$d_bottom - 0.27}]
set lw [expr {$ld - 0.6}]
set top_e [expr {$lw - 0.27}]
pfet xdn_p 1.12 0.13 -0.9 [expr {$top_e - 0.56}]
pfet xref 0.8 0.52 0.9 [expr {$top_e - 0.4}]
rect poly -0.965 [expr {$top_e - 0.56}] -0.835 $yd
rect poly 0.835 [expr {$top_e - 0.4}] 0.965 [expr {$top_d - 0.25}]

# D_N to its Metal4 line
vline metal1 -1.285 -1.025 [expr {$top_e - 0.56}] $yd
via14 -1.155 $yd

# D from the pin to the inverter and up its Metal4 line
rect poly -0.965 [expr {$ld - 0.15}] -0.5 [expr {$ld + 0.15}]
gate_contact -0.65 $ld
via via1 -0.65 $ld
rect metal2 -0.84 [expr {$ld - 0.12}] 1.19 [expr {$ld + 0.12}]
via24 1.0 $ld

# WWEN_N to the clamp and the reference
gate_contact 0.85 $lw
via13 0.85 $lw
rect metal3 -$w [expr {$lw - 0.12}] $w [expr {$lw + 0.12}]

# VBN from the mirror down to the clamp and the reference, on Metal2 at the right side
vline metal1 1.22 1.65 [expr {$top_e - 0.4}] [expr {$top_d - 0.25}]
set y_gap_bc [expr {($yb + $yc) / 2}]
via via1 0.69 $y_gap_bc
rect metal2 0.5 [expr {$y_gap_bc - 0.12}] 1.6 [expr {$y_gap_bc + 0.12}]
vline metal2 1.4 1.6 $y_gap_bc [expr {($ld + $lw) / 2 - 0.15}]
via via1 1.5 [expr {($ld + $lw) / 2}]

# VDDP rail with the well tie of the VDDP N-well
set y_vddp [expr {$top_e - 1.62}]
rail nsd $y_vddp
foreach {x y} [list -0.645 [expr {$top_e - 0.56}] 0.45 [expr {$top_e - 0.4}]] {
    vline metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $y $y_vddp
}
set bottom [expr {$y_vddp - 0.4}]
rect nwell -2.0 $bottom 2.0 [expr {$top_e + 0.35}]
vline metal2 0.1 0.3 $ld $bottom

# METAL4 CROSSINGS
vline metal4 -1.1 -0.9 $yd $yg1
vline metal4 0.9 1.1 $ld $yg1
vline metal4 -0.1 0.1 $yb $s1

# PCB, D_N and D in the upper part
vline metal4 -0.6 -0.4 [expr {$y_group_bl + 0.71}] -0.45
vline metal4 0.4 0.6 [expr {$y_group_blb - 0.71}] -0.45
vline metal4 -1.1 -0.9 $yg1 [expr {$y_group_blb - 1.15}]
vline metal4 0.9 1.1 $yg1 [expr {$y_group_bl + 1.15}]

# PORTS
# VDD and VSS come in rails that the level above joins, and each piece carries its label.
port_label metal2 BL [expr {-$bitline_x - 0.12}] -0.4 [expr {-$bitline_x + 0.12}] -0.2
port_label metal2 BLB [expr {$bitline_x - 0.12}] -0.4 [expr {$bitline_x + 0.12}] -0.2
port_label metal2 PCB_BL -0.67 -0.2 -0.33 -0.05
port_label metal2 PCB_BLB 0.33 -0.2 0.67 -0.05
port_label metal2 D 0.1 [expr {$bottom + 0.1}] 0.3 [expr {$bottom + 0.3}]
port_label metal3 WWEN -1.7 [expr {$s2 - 0.12}] -1.5 [expr {$s2 + 0.12}]
port_label metal3 WDEN -1.7 [expr {$s3 - 0.12}] -1.5 [expr {$s3 + 0.12}]
port_label metal3 PRE -1.2 [expr {$y_group_blb + 1.07 - 0.12}] -1.0 [expr {$y_group_blb + 1.07 + 0.12}]
port_label metal3 WEN -1.2 [expr {$y_group_blb + 1.67 - 0.12}] -1.0 [expr {$y_group_blb + 1.67 + 0.12}]
port_label metal3 ISO_N -1.2 [expr {$y_group_blb + 2.27 - 0.12}] -1.0 [expr {$y_group_blb + 2.27 + 0.12}]
port_label metal3 WWEN_N -1.7 [expr {$lw - 0.12}] -1.5 [expr {$lw + 0.12}]
port_label metal1 VDDP -1.0 [expr {$y_vddp - 0.15}] -0.8 [expr {$y_vddp + 0.15}]
foreach y [list [expr {$y_group_blb + 2.77}] [expr {$y_group_bl - 2.77}]] {
    port_label metal1 VDD -1.7 [expr {$y - 0.15}] -1.5 [expr {$y + 0.15}]
}
foreach y [list $y_vss_upper [expr {$y_group_blb - 2.72}] $y_vss_mirror] {
    port_label metal1 VSS -1.7 [expr {$y - 0.15}] -1.5 [expr {$y + 0.15}]
}

# abutment box, and where the sense amplifier's top edge goes, for the level above
box values -$w $bottom $w 0
units internal
property FIXED_BBOX [box values]
units microns
property sense_top [format %.3f $upper_bottom]
save writedrv

select top cell
drc check
drc catchup
puts "drc writedrv: [drc list count total]"
gds write writedrv.gds
quit -noprompt
