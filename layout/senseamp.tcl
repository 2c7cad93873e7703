# CELL FRAME
# One column, x from -1.8 to 1.8 um as in the bitcell, from y = 0 down. BL and BLB enter at the
# top edge at the array's x positions and end on the isolation devices. From the top: the
# isolation stacks, the latch PMOS and NMOS with the foot, the detectors, the capture stacks, and
# the hold latch with the Q driver.

set half_width 1.8
set bitline_x 1.53

source [file join [file dirname [info script]] draw.tcl]

# Magic would load the views of an earlier run and paint over them.
foreach view [glob -nocomplain senseamp.mag senseamp_*.mag] { file delete -force $view }

# DEVICES
proc nfet {name w l x y} { fet senseamp $name sg13_lv_nmos $w $l $x $y }
proc pfet {name w l x y} { fet senseamp $name sg13_lv_pmos $w $l $x $y }

# poly pad with its contact and a Metal1 pad
proc gate_contact {x y {pad 1}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    contact pc $x $y
    if {$pad} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    }
}

# via from Metal1 to Metal2, with a Metal2 pad of minimum area
proc via12 {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via13 {x y} {
    via12 $x $y
    via via2 $x $y
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc vline {type x1 x2 y1 y2} { rect $type $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}] }

set w $half_width
load senseamp -silent
box values 0 0 0 0

# ISOLATION
# Two series stacks mirrored about the centre, BL to sn and BLB to snb. The SISO gates join
# in a poly bridge above the row and the SAE gates in one below it.
set y1 -1.2
pfet xpisow 1 0.13 -1.275 $y1
pfet xpiso 1 0.13 -0.765 $y1
pfet xpisob 1 0.13 0.765 $y1
pfet xpisowb 1 0.13 1.275 $y1

foreach x {-1.275 1.275} { rect poly [expr {$x - 0.065}] [expr {$y1 + 0.6}] [expr {$x + 0.065}] [expr {$y1 + 0.99}] }
rect poly -1.34 [expr {$y1 + 0.86}] 1.34 [expr {$y1 + 0.99}]
gate_contact 0 [expr {$y1 + 0.925}]
via13 0 [expr {$y1 + 0.925}]
rect metal3 -$w [expr {$y1 + 0.805}] $w [expr {$y1 + 1.045}]

set y_sae [expr {$y1 - 1.025}]
foreach x {-0.765 0.765} { rect poly [expr {$x - 0.065}] [expr {$y1 - 1.09}] [expr {$x + 0.065}] [expr {$y1 - 0.6}] }
rect poly -1.65 [expr {$y1 - 1.09}] 1.65 [expr {$y1 - 0.96}]
foreach x {-1.5 1.5} {
    gate_contact $x $y_sae
    via13 $x $y_sae
}
rect metal3 -$w [expr {$y_sae - 0.12}] $w [expr {$y_sae + 0.12}]

foreach sign {-1 1} {
    set x [expr {$sign * $bitline_x}]
    rect metal2 [expr {$x - 0.12}] [expr {$y1 - 0.15}] [expr {$x + 0.12}] 0
    via via1 $x $y1
}

# LATCH
# The PMOS pair shares its VDDP contact and the NMOS pair its tail. Each gate poly runs
# straight from the PMOS to the NMOS of its side, and the cross-coupling takes two slots
# between the rows, as in the bitcell. Poly dummies stand beside both rows, off the diffusion,
# so that the outer gate edges see the same poly as the inner ones and nothing extracts.
set y2 [expr {$y1 - 1.8}]
set y3 [expr {$y2 - 1.75}]
pfet xpl 0.6 0.2 -0.29 $y2
pfet xplb 0.6 0.2 0.29 $y2
nfet xnl 1 0.2 -0.29 $y3
nfet xnlb 1 0.2 0.29 $y3
foreach x {-0.29 0.29} { rect poly [expr {$x - 0.1}] $y3 [expr {$x + 0.1}] $y2 }
foreach x {-0.87 0.87} {
    rect poly [expr {$x - 0.065}] [expr {$y3 - 0.95}] [expr {$x + 0.065}] [expr {$y2 + 0.48}]
}

# sn and snb: from the isolation down to both latch rows
vline metal1 -0.64 -0.38 $y1 $y2
vline metal1 0.38 0.64 $y1 $y2
vline metal1 -0.93 -0.69 $y2 $y3
vline metal1 0.69 0.93 $y2 $y3

# cross-coupling: sn to the snb-side gate above, snb to the sn-side gate below
gate_contact 0.29 [expr {$y2 - 0.55}] 0
rect metal1 -0.93 [expr {$y2 - 0.68}] 0.44 [expr {$y2 - 0.42}]
gate_contact -0.29 [expr {$y2 - 0.99}] 0
rect metal1 -0.44 [expr {$y2 - 1.12}] 0.93 [expr {$y2 - 0.86}]

# Each dummy runs on from the PMOS row to the NMOS row and is tied to the foot's VSS contact,
# so that no floating node reaches the extracted netlist.
foreach sign {-1 1} {
    set x_n [expr {$sign * 0.95}]
    set y_n [expr {$y3 - 0.8}]
    rect poly [expr {$x_n - 0.15}] [expr {$y_n - 0.15}] [expr {$x_n + 0.15}] [expr {$y_n + 0.15}]
    contact pc $x_n $y_n
}

# FOOT
# Two fingers of 1 um beside the tail. SAE comes down on Metal3 at both sides, so that the
# latch nodes see the same coupling to it.
set y4 [expr {$y3 - 1.55}]
nfet xnfoot_a 1 0.13 -0.255 $y4
nfet xnfoot_b 1 0.13 0.255 $y4
vline metal1 -0.13 0.13 $y3 $y4
foreach x {-0.255 0.255} { rect poly [expr {$x - 0.065}] [expr {$y4 - 1.09}] [expr {$x + 0.065}] [expr {$y4 - 0.6}] }
foreach sign {-1 1} {
    set x1 [expr {$sign * 0.80}]
    set x2 [expr {$sign * 1.10}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$y4 + 0.1}] [expr {max($x1, $x2)}] [expr {$y3 - 0.64}]
    set x1 [expr {$sign * 0.38}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$y4 + 0.1}] [expr {max($x1, $x2)}] [expr {$y4 + 0.43}]
}
rect poly -1.65 [expr {$y4 - 1.09}] 1.65 [expr {$y4 - 0.96}]
foreach x {-1.5 1.5} {
    gate_contact $x [expr {$y4 - 1.025}]
    via13 $x [expr {$y4 - 1.025}]
    vline metal3 [expr {$x - 0.12}] [expr {$x + 0.12}] $y_sae [expr {$y4 - 1.025}]
}

# VSS rail with the substrate tie
set y_vss [expr {$y4 - 1.515}]
rect psd -1.55 [expr {$y_vss - 0.15}] 1.55 [expr {$y_vss + 0.15}]
foreach x {-1.2 -0.6 0 0.6 1.2} { contact psc $x $y_vss }
rect metal1 -$w [expr {$y_vss - 0.15}] $w [expr {$y_vss + 0.15}]
foreach x {-0.51 0.51} { vline metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $y4 $y_vss }

# N-well of the upper part, on VDD like every PMOS body here
rect nwell -2.0 [expr {$y2 - 0.75}] 2.0 0

# well tie of the upper N-well, beside the latch PMOS on both sides
foreach sign {-1 1} {
    set x [expr {$sign * 1.4}]
    rect nsd [expr {$x - 0.15}] [expr {$y2 - 0.25}] [expr {$x + 0.15}] [expr {$y2 + 0.25}]
    contact nsc $x $y2
    rect metal1 [expr {$x - 0.15}] [expr {$y2 - 0.25}] [expr {$x + 0.15}] [expr {$y2 + 0.25}]
}

# DETECTORS
# Inverters on sn and snb, their VSS and VDDP contacts on the inner side. The gate contacts sit
# between the NMOS and PMOS rows, and rst and set leave on Metal2 at the outer sides.
set yn1 [expr {$y_vss - 1.0}]
set yp1 [expr {$yn1 - 1.95}]
set yg [expr {$yn1 - 0.85}]
nfet xndetb 1 0.13 -0.765 $yn1
nfet xndet 1 0.13 0.765 $yn1
pfet xpdetb 1.5 0.13 -0.765 $yp1
pfet xpdet 1.5 0.13 0.765 $yp1
foreach sign {-1 1} {
    set x [expr {$sign * 0.765}]
    rect poly [expr {$x - 0.065}] $yp1 [expr {$x + 0.065}] $yn1
    gate_contact [expr {$sign * 0.70}] $yg
    via via1 [expr {$sign * 0.70}] $yg
    vline metal1 [expr {$sign * 0.51 - 0.13}] [expr {$sign * 0.51 + 0.13}] $yn1 $y_vss
    set x1 [expr {$sign * 1.45}]
    set x2 [expr {$sign * 1.13}]
    vline metal1 [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $yp1 $yn1
    via via1 [expr {$sign * 1.29}] $yg
}
rect metal1 -0.64 [expr {$yp1 - 0.15}] 0.64 [expr {$yp1 + 0.15}]
via via1 0 $yp1

# sn and snb on Metal2 from the latch to the detector gates
foreach sign {-1 1} {
    set x1 [expr {$sign * 0.93}]
    set x2 [expr {$sign * 0.60}]
    via via1 [expr {$sign * 0.81}] [expr {$y3 + 0.2}]
    vline metal2 [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] [expr {$y3 + 0.35}] [expr {$yg - 0.15}]
}

# VDD rail under the detectors, in the N-well of the detector and capture PMOS
set y_vdd1 [expr {$yp1 - 1.25}]
rect nsd -1.55 [expr {$y_vdd1 - 0.15}] 1.55 [expr {$y_vdd1 + 0.15}]
foreach x {-1.2 -0.6 0 0.6 1.2} { contact nsc $x $y_vdd1 }
set y_gap2 [expr {$y_vdd1 - 1.98 - 2.0}]
rect nwell -2.0 [expr {$y_gap2 - 0.5}] 2.0 [expr {$yn1 - 0.85}]
rect metal1 -$w [expr {$y_vdd1 - 0.15}] $w [expr {$y_vdd1 + 0.15}]

# CAPTURE AND RST_N
# The 3 um pull-up stack of the capture is drawn in one finger on the right, so that its middle
# node needs no strap. The rst_n inverter sits on the left, with its gate contact above the PMOS.
set yp2 [expr {$y_vdd1 - 1.98}]
set yp2r [expr {$yp2 - 1.0}]
pfet xprste 3 0.2 0.72 $yp2
pfet xprstd 3 0.13 1.265 $yp2
pfet xprstn 1 0.13 -0.765 $yp2r
vline metal1 0.30 0.56 $yp2 $y_vdd1

# VDDP from the latch PMOS down to the detectors and the rst_n inverter
via via1 0 $y2
vline metal2 -0.1 0.1 [expr {$y2 + 0.15}] [expr {$yp2r - 0.15}]
via via1 0 $yp2r
rect metal1 -0.64 [expr {$yp2r - 0.15}] 0.12 [expr {$yp2r + 0.15}]

# rst from the detector to the rst_n gate
set y_rst [expr {$yp2r + 0.8}]
rect poly -0.83 $yp2r -0.70 $y_rst
gate_contact -0.765 $y_rst
rect metal1 -1.45 [expr {$y_rst - 0.16}] -0.615 [expr {$y_rst + 0.16}]
via via1 -1.29 $y_rst
vline metal2 -1.39 -1.19 [expr {$yg + 0.15}] [expr {$y_rst - 0.15}]

# set down the right side, stepping in under the detectors
vline metal2 1.19 1.39 [expr {$yg + 0.15}] [expr {$y_vdd1 - 0.1}]
rect metal2 0.9 [expr {$y_vdd1 - 0.1}] 1.39 [expr {$y_vdd1 + 0.1}]


# Between the rows: SAEQ_N to the enable PMOS, rst_n across to the data PMOS, then set and
# SAEQ to the NMOS stack, each at a level of its own.
set p2_bottom [expr {$yp2 - 1.5}]
set l1 [expr {$p2_bottom - 0.27}]
set l2 [expr {$l1 - 0.5}]
set l3 [expr {$l2 - 0.5}]
set yn2 [expr {$l3 - 0.77}]
nfet xnrstn 1 0.13 -0.765 $yn2
nfet xnsete 1 0.13 0.755 $yn2
nfet xnsetd 1 0.13 1.265 $yn2
rect poly -0.83 $yn2 -0.70 $yp2r

rect poly 0.62 $l1 0.82 $p2_bottom
gate_contact 0.72 $l1
rect metal1 0.26 [expr {$l1 - 0.16}] 0.87 [expr {$l1 + 0.16}]
via13 0.45 $l1
rect metal3 -$w [expr {$l1 - 0.12}] $w [expr {$l1 + 0.12}]

vline metal1 -1.15 -0.89 $yp2r $yn2
rect poly 1.2 $l2 1.33 $p2_bottom
gate_contact 1.265 $l2
rect metal1 -1.15 [expr {$l2 - 0.16}] 1.415 [expr {$l2 + 0.16}]

rect poly 1.2 $yn2 1.33 $l3
gate_contact 1.265 $l3
rect metal1 0.9 [expr {$l3 - 0.16}] 1.415 [expr {$l3 + 0.16}]
via via1 1.05 $l3
vline metal2 0.95 1.15 [expr {$y_vdd1 - 0.1}] [expr {$l3 - 0.15}]
rect poly 0.69 $yn2 0.82 $l3
gate_contact 0.57 $l3
rect metal1 0.11 [expr {$l3 - 0.16}] 0.72 [expr {$l3 + 0.16}]
via13 0.30 $l3
rect metal3 -$w [expr {$l3 - 0.12}] $w [expr {$l3 + 0.12}]

# hold_n from both stacks on Metal2 down to the hold latch
via via1 1.52 $yp2
via via1 1.52 $yn2

# VSS rail between the capture and the hold latch
set y_vss2 [expr {$yn2 - 1.0}]
rect psd -1.55 [expr {$y_vss2 - 0.15}] 1.55 [expr {$y_vss2 + 0.15}]
foreach x {-1.2 -0.6 0 0.6 1.2} { contact psc $x $y_vss2 }
rect metal1 -$w [expr {$y_vss2 - 0.15}] $w [expr {$y_vss2 + 0.15}]
foreach x {-0.51 0.50} { vline metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $yn2 $y_vss2 }

# HOLD LATCH AND Q DRIVER
# The forward inverter and the clocked feedback share one diffusion in each row, with VSS and
# VDD between them, and the Q driver stands beside them. Poly bridges join the NMOS and PMOS
# gates of hold_n and hold across the gap, where SAEQ_N, hold, hold_n and SAEQ each take a level.
set yn3 [expr {$y_vss2 - 0.75}]
set yn3q [expr {$y_vss2 - 1.0}]
nfet xnfwd 0.5 0.13 -1.285 $yn3
nfet xnfbe 0.5 0.13 -0.775 $yn3
nfet xnfbd 0.5 0.13 -0.265 $yn3
nfet xnq 1 0.13 1.25 $yn3q
foreach x {-1.03 0.995} { vline metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $yn3 $y_vss2 }

set n3_bottom [expr {$yn3 - 0.25}]
set h0 [expr {$n3_bottom - 0.27}]
set h1 [expr {$h0 - 0.5}]
set h2 [expr {$h1 - 0.5}]
set h3 [expr {$h2 - 0.55}]
set p3_top [expr {$h3 - 0.27}]
set yp3 [expr {$p3_top - 0.5}]
set yp3q [expr {$p3_top - 0.6}]
pfet xpfwd 1 0.26 -1.22 $yp3
pfet xpfbe 1 0.13 -0.645 $yp3
pfet xpfbd 1 0.26 -0.07 $yp3
pfet xpq 1.2 0.18 1.25 $yp3q

# poly bridges, started below the gate end caps so that they stay clear of the diffusion
set bridge_top [expr {$n3_bottom - 0.18}]
set bridge_bottom [expr {$p3_top + 0.18}]
rect poly -1.35 $bridge_bottom -1.09 $bridge_top
rect poly -0.33 $bridge_bottom 0.06 $bridge_top
rect poly 1.1 $bridge_bottom 1.34 [expr {$yn3q - 0.68}]

rect poly -0.84 $h0 -0.71 $n3_bottom
gate_contact -0.74 $h0
via13 -0.74 $h0
rect metal3 -$w [expr {$h0 - 0.12}] $w [expr {$h0 + 0.12}]

vline metal1 -1.67 -1.41 $yn3 $yp3
gate_contact -0.135 $h1
rect metal1 -1.67 [expr {$h1 - 0.16}] 0.015 [expr {$h1 + 0.16}]

gate_contact -1.08 $h2
gate_contact 1.02 $h2
via via1 -1.08 $h2
via via1 1.02 $h2
rect metal2 -1.27 [expr {$h2 - 0.12}] 1.62 [expr {$h2 + 0.12}]
via via1 -0.01 $yn3
via via1 0.25 $yp3
vline metal2 -0.11 0.35 [expr {$yn3 + 0.15}] [expr {$yp3 - 0.15}]
vline metal2 1.42 1.62 [expr {$yp2 + 0.15}] [expr {$h2 - 0.12}]

rect poly -0.71 $p3_top -0.58 $h3
gate_contact -0.68 $h3
via13 -0.68 $h3
rect metal3 -$w [expr {$h3 - 0.12}] $w [expr {$h3 + 0.12}]

# Q from both drivers, and on Metal2 to the bottom edge
vline metal1 1.375 1.66 $yn3q $yp3q
via via1 1.52 $yp3q

# VDD rail at the bottom edge, in the N-well of the hold latch
set y_vdd2 [expr {$p3_top - 1.68}]
rect nsd -1.55 [expr {$y_vdd2 - 0.15}] 1.55 [expr {$y_vdd2 + 0.15}]
foreach x {-1.2 -0.6 0 0.6 1.2} { contact nsc $x $y_vdd2 }
rect metal1 -$w [expr {$y_vdd2 - 0.15}] $w [expr {$y_vdd2 + 0.15}]
rect nwell -2.0 [expr {$y_vdd2 - 0.4}] 2.0 [expr {$y_vss2 - 2.2}]
foreach x {-0.90 0.97} { vline metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $yp3 $y_vdd2 }
set bottom [expr {$y_vdd2 - 0.4}]
vline metal2 1.42 1.62 [expr {$yp3q + 0.15}] $bottom

# SAEQ and SAEQ_N: both strips of each joined on Metal4 at the sides
foreach {x y_a y_b} [list -1.55 $l3 $h3 1.55 $l1 $h0] {
    foreach y [list $y_a $y_b] { via via3 $x $y }
    vline metal4 [expr {$x - 0.1}] [expr {$x + 0.1}] [expr {$y_a + 0.15}] [expr {$y_b - 0.15}]
}

# PORTS
# VDD and VSS come in rails that the level above joins, and each piece carries its label.
port_label metal2 BL [expr {-$bitline_x - 0.12}] -0.5 [expr {-$bitline_x + 0.12}] -0.3
port_label metal2 BLB [expr {$bitline_x - 0.12}] -0.5 [expr {$bitline_x + 0.12}] -0.3
port_label metal3 SAE 1.4 [expr {$y_sae - 0.12}] 1.6 [expr {$y_sae + 0.12}]
port_label metal3 SISO -1.7 [expr {$y1 + 0.805}] -1.5 [expr {$y1 + 1.045}]
port_label metal3 SAEQ -1.2 [expr {$l3 - 0.12}] -1.0 [expr {$l3 + 0.12}]
port_label metal3 SAEQ_N -1.2 [expr {$l1 - 0.12}] -1.0 [expr {$l1 + 0.12}]
port_label metal2 Q 1.42 [expr {$bottom + 0.1}] 1.62 [expr {$bottom + 0.3}]
port_label metal2 VDDP -0.1 [expr {$y_vss - 0.1}] 0.1 [expr {$y_vss + 0.1}]
foreach y [list $y_vdd1 $y_vdd2] {
    port_label metal1 VDD -1.0 [expr {$y - 0.15}] -0.8 [expr {$y + 0.15}]
}
foreach x {-1.4 1.4} {
    port_label metal1 VDD [expr {$x - 0.1}] [expr {$y2 - 0.1}] [expr {$x + 0.1}] [expr {$y2 + 0.1}]
}
foreach y [list $y_vss $y_vss2] {
    port_label metal1 VSS -1.0 [expr {$y - 0.15}] -0.8 [expr {$y + 0.15}]
}

# probed nodes
foreach {text x y} [list sn -0.81 [expr {($y2 + $y3) / 2}] snb 0.81 [expr {($y2 + $y3) / 2}] \
        hold -1.54 [expr {($h1 + $h2) / 2}] hold_n -1.08 $h2] {
    box values $x $y $x $y
    label $text c metal1
}

# abutment box
box values -$w $bottom $w 0
units internal
property FIXED_BBOX [box values]
units microns
save senseamp

select top cell
drc check
drc catchup
puts "drc senseamp: [drc list count total]"
gds write senseamp.gds
quit -noprompt
