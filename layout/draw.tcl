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
