# CELL FRAME
# One column, x from -1.8 to 1.8 um as in the bitcell, hanging below the array from y = 0 down
# to y = -4.9. BL and BLB run through on Metal2 at the array's x positions, so that the next
# block of the bitline band continues them by abutment.

set half_width 1.8
set bottom -4.9
set bitline_x 1.53

source [file join [file dirname [info script]] draw.tcl]

# Magic would load the views of an earlier run and paint over them.
file delete -force precharge.mag precharge_pre.mag precharge_eq.mag

# DEVICES
device precharge_pre sg13_lv_pmos 1.5 0.26
device precharge_eq sg13_lv_pmos 0.8 0.26

set w $half_width
set b $bottom
set ypre -2.05           ;# precharge row centre
set yeq -4.0             ;# equaliser row centre

load precharge -silent
box values 0 0 0 0

# transistors
# The two precharge devices share their VDD contact.
place precharge_pre xpre_bl -0.32 $ypre
place precharge_pre xpre_blb 0.32 $ypre
place precharge_eq xeq 0 $yeq

# well, well tie and VDD rail
# The rail lies 0.5 um below the array's VSS rail, and the well stays 0.26 um clear of its
# substrate tie.
rect nwell -$w -0.41 $w -4.75
rect nsd -1.55 -0.95 1.55 -0.65
foreach x {-1.2 -0.6 0.6 1.2} { contact nsc $x -0.8 }
rect metal1 -$w -0.95 $w -0.65
rect metal1 -0.13 -1.37 0.13 -0.95

# The rail also meets the array's VDD line in Metal2, which ends at y = -0.15. The link is
# 0.3 um wide, so that it also takes the replica column's line, 0.1 um nearer the centre, when
# the cell is placed there unmirrored.
rect metal2 0.1 -0.96 0.4 -0.05
via via1 0.3 -0.8

# precharge gates down to their Metal2 lines
# Each pad spans from the inner edge of its gate outwards.
foreach sign {-1 1} {
    set x [expr {$sign * 0.45}]
    set inner [expr {$sign * 0.19}]
    set outer [expr {$sign * 0.65}]
    rect poly [expr {min($inner, $outer)}] -3.22 [expr {max($inner, $outer)}] -2.92
    contact pc $x -3.07
    rect metal1 [expr {$x - 0.15}] -3.23 [expr {$x + 0.15}] -2.91
    via via1 $x -3.07
    rect metal2 [expr {$x - 0.12}] $b [expr {$x + 0.12}] -2.92
}

# equaliser gate down to the EQ_N line in Metal3
# The via stack sits between the BL and PCB_BL lines, where Metal2 has room for its pad.
rect poly -0.15 -4.82 0.15 -4.52
contact pc 0 -4.67
rect metal1 -1.14 -4.82 0.15 -4.52
via via1 -0.99 -4.67
rect metal2 -1.2 -4.86 -0.78 -4.48
via via2 -0.99 -4.67
rect metal3 -$w -4.79 $w -4.55

# bitlines: through the cell in Metal2, strapped to the drains in Metal1
foreach sign {-1 1} {
    set x [expr {$sign * $bitline_x}]
    rect metal2 [expr {$x - 0.12}] $b [expr {$x + 0.12}] 0
    foreach {y inner} [list $ypre 0.64 $yeq 0.32] {
        set xi [expr {$sign * $inner}]
        rect metal1 [expr {min($x, $xi) - 0.15}] [expr {$y - 0.15}] \
            [expr {max($x, $xi) + 0.15}] [expr {$y + 0.15}]
        via via1 $x $y
    }
}

# PORTS
port_label metal2 BL [expr {-$bitline_x - 0.12}] -1.2 [expr {-$bitline_x + 0.12}] -1.0
port_label metal2 BLB [expr {$bitline_x - 0.12}] -1.2 [expr {$bitline_x + 0.12}] -1.0
port_label metal2 PCB_BL -0.57 -4.4 -0.33 -4.2
port_label metal2 PCB_BLB 0.33 -4.4 0.57 -4.2
port_label metal3 EQ_N -1.6 -4.79 -1.4 -4.55
port_label metal1 VDD -1.0 -0.95 -0.8 -0.65

# abutment box
box values -$w $b $w 0
units internal
property FIXED_BBOX [box values]
units microns
save precharge

select top cell
drc check
drc catchup
puts "drc precharge: [drc list count total]"
gds write precharge.gds
quit -noprompt
