set rows 16
set columns 16
set replica_pulldowns 4
set pitch 3.6

source [file join [file dirname [info script]] draw.tcl]

# Odd rows are mirrored in y, so that neighbours share the rails and the ties.
proc place {cell name column row flip_x} {
    global pitch
    set x [expr {($column + 0.5) * $pitch}]
    set flip_y [expr {$row % 2}]
    set orientation [lindex {0 h v 180} [expr {$flip_x + 2 * $flip_y}]]
    set y [expr {($row + $flip_y) * $pitch}]
    box values $x $y $x $y
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

# y span of a row's M3 wordline, mirrored with the row
proc wordline_y {row} {
    global pitch
    if {$row % 2} {
        return [list [expr {($row + 1) * $pitch - 0.57}] [expr {($row + 1) * $pitch - 0.33}]]
    }
    return [list [expr {$row * $pitch + 0.33}] [expr {$row * $pitch + 0.57}]]
}

load bitcell
load replica
load array -silent
box values 0 0 0 0

# DATA CELLS
# Odd columns are mirrored in x, so that neighbours share the wordline.
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        place bitcell xr${r}c${c} $c $r [expr {$c % 2}]
    }
}

# REPLICA COLUMN
# Load cells beside the data rows, the pull-down cells above them. The column is mirrored in x
# like column 15, so that the quiet RBLB faces BL15 and RBL, which falls in every read, runs
# along the outer edge.
for {set r 0} {$r < $rows} {incr r} {
    place replica xrl$r $columns $r 1
}
for {set k 0} {$k < $replica_pulldowns} {incr k} {
    place replica xrp$k $columns [expr {$rows + $k}] 1
}

# REPLICA WORDLINE STRAPS
# An M3 strap outside the replica column takes the load cells' wordlines to VSS, and a second
# one joins the pull-down cells' wordlines as RWL.
set edge [expr {($columns + 1) * $pitch}]
set strap_x1 [expr {$edge + 0.3}]
set strap_x2 [expr {$edge + 0.6}]
for {set r 0} {$r < $rows + $replica_pulldowns} {incr r} {
    lassign [wordline_y $r] y1 y2
    rect metal3 [expr {$edge - 0.3}] $y1 $strap_x2 $y2
}
lassign [wordline_y 0] load_bottom
lassign [wordline_y [expr {$rows - 1}]] - load_top
rect metal3 $strap_x1 $load_bottom $strap_x2 $load_top
lassign [wordline_y $rows] rwl_bottom
lassign [wordline_y [expr {$rows + $replica_pulldowns - 1}]] - rwl_top
rect metal3 $strap_x1 $rwl_bottom $strap_x2 $rwl_top

# VSS rails below the last data row reach the load strap through a via stack.
for {set r 0} {$r < $rows} {incr r 2} {
    set y [expr {$r * $pitch}]
    rect metal1 $edge [expr {$y - 0.15}] [expr {$strap_x2 + 0.2}] [expr {$y + 0.15}]
    via via1 [expr {($strap_x1 + $strap_x2) / 2}] $y
    rect metal2 [expr {$strap_x1 - 0.1}] [expr {$y - 0.15}] [expr {$strap_x2 + 0.1}] [expr {$y + 0.15}]
    via via2 [expr {($strap_x1 + $strap_x2) / 2}] $y
}
rect metal3 $strap_x1 -0.15 $strap_x2 $load_bottom

# RBL SHIELD
# A VSS line in M2 runs beside RBL along the data rows, at the spacing of two facing bitlines,
# so that RBL keeps the load of a bitline with a neighbour and the replica timing does not speed
# up. It lands on the via pads of the VSS rails.
rect metal2 [expr {$edge + 0.15}] -0.15 [expr {$edge + 0.39}] [expr {$rows * $pitch + 0.15}]

# PORTS
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {($c + 0.5) * $pitch}]
    if {$c % 2} { set sides {1.53 -1.53} } else { set sides {-1.53 1.53} }
    foreach net [list BL$c BLB$c] side $sides {
        set xl [expr {$x + $side}]
        port_label metal2 $net [expr {$xl - 0.12}] 1.5 [expr {$xl + 0.12}] 1.7
    }
}
for {set r 0} {$r < $rows} {incr r} {
    lassign [wordline_y $r] y1 y2
    port_label metal3 WL$r 0.1 $y1 0.4 $y2
}
lassign [wordline_y $rows] y1 y2
port_label metal3 RWL $strap_x1 [expr {$y1 + 1.0}] $strap_x2 [expr {$y1 + 1.3}]
set x [expr {($columns + 0.5) * $pitch}]
port_label metal2 RBL [expr {$x + 1.41}] 1.5 [expr {$x + 1.65}] 1.7
port_label metal2 RBLB [expr {$x - 1.65}] 1.5 [expr {$x - 1.41}] 1.7
port_label metal1 VDD 1.0 [expr {$pitch - 0.15}] 1.2 [expr {$pitch + 0.15}]
port_label metal1 VSS 1.0 -0.15 1.2 0.15

save array
select top cell
drc check
drc catchup
puts "drc array: [drc list count total]"
gds write array.gds

# FLAT COPY
flatten array_flat
load array_flat
save array_flat
quit -noprompt
