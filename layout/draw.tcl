# GEOMETRY HELPERS
proc rect {type x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $type
}

proc contact {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Magic's via types include the minimum metal enclosure, so they are drawn 0.2 um square.
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {type text x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $text c $type
    port make
}

# DEVICES
# The kit's generators draw each device at the origin of a cell of its own, without gate contacts
# or vias, so that the block's own poly and Metal1 do the wiring. A device is placed and then
# flattened into the block, because shared source contacts overlap, which Magic refuses between
# subcells. Extra generator parameters (nf) follow the size.
proc generate {cell type w l args} {
    load $cell -silent
    set parameters [dict merge [sg13g2::${type}_defaults] \
        [dict create w $w l $l {*}$args topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    set parameters [sg13g2::${type}_check $parameters]
    sg13g2::${type}_draw $parameters
    save $cell
}

proc device {name type w l} {
    generate $name $type $w $l
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    flatten -doinplace $name
}

# A transistor of the block at (x, y) in the block's own frame. Transistors of one size share
# one generated cell, named after the block and the size. generate leaves the new cell loaded,
# so the block is loaded again before the transistor is placed.
proc fet {block name type w l x y} {
    set cell ${block}_[string index $type 8]_[string map {. p} $w]_[string map {. p} $l]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        generate $cell $type $w $l
        load $block
    }
    place $cell $name $x $y
}
