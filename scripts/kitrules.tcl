#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "kitrules: $message"
    exit 1
}

# LAYER TYPES
# Magic writes each type of the ihp-sg13g2 tech under its first name. A contact or via carries
# the metal of both planes that it joins, so it is listed under each of them.
set roles {
    nplus {
        nmos hvnmos hvnmosesd ndiff ndiffc hvndiff hvndiffc hvndiffres ndiode ndiodecont
        nsubdiff nsubdiffcont hvnsubdiff hvnsubdiffcont ntapdiff ntapdiffcont hvntapdiff hvntapdiffcont
    }
    tie {
        psubdiff psubdiffcont hvpsubdiff hvpsubdiffcont ptapdiff ptapdiffcont hvptapdiff hvptapdiffcont
    }
    nwell {nwell nbase}
    metal1 {
        metal1 rmetal1 m1fill via1 ndiffc pdiffc hvndiffc hvpdiffc polycont ndiodecont pdiodecont
        schottkycont nemitterc hvnemitterc varcontact psubdiffcont nsubdiffcont ptapdiffcont
        ntapdiffcont hvpsubdiffcont hvnsubdiffcont hvptapdiffcont hvntapdiffcont
    }
    metal2 {metal2 rmetal2 m2fill via1 via2}
    metal3 {metal3 rmetal3 m3fill via2 via3}
    metal4 {metal4 rmetal4 m4fill via3 via4}
    metal5 {metal5 rm5 m5fill via4 via5}
    topmetal2 {metal7 rm7 m7fill via6}
}

# Known types that neither rule reads. TopMetal1 (metal6) has no wide spacing rule in the kit.
set passive {
    checkpaint error_p error_s error_ps
    digisub pwell pblock obswell pbase
    pmos hvpmos hvpmosesd varactor pvaractor sealcont difffill pdiff pbasec nemitter gemitterc
    hvnemitter hvpdiff obsactive poly obspoly polyfill npolyres ppolyres xpolyres isodiffres
    hvisodiffres pdiode schottky
    obsm1 iprobe diffprobe sealvia1 obsm2 sealvia2 obsm3 sealvia3 obsm4 sealvia4 obsm5 sealvia5
    mimcap mimcapcontact metal6 rm6 obsm6 via6 m6fill sealvia6 obsm7
    pillar solder seal glass fillblock thruvia inductor comment
}

set types {}
dict for {role names} $roles {
    foreach name $names { dict lappend types $name $role }
}
foreach name $passive { dict set types $name {} }

# WIDE SPACING RULES
# Width, parallel run and space in nm for each tier. A line is wide when it is wider than the
# width, and a space is judged where its run is longer than the parallel run.
set wide_rules {
    metal1    {{300 1000 220} {10000 10000 600}}
    metal2    {{390 1000 240} {10000 10000 600}}
    metal3    {{390 1000 240} {10000 10000 600}}
    metal4    {{390 1000 240} {10000 10000 600}}
    metal5    {{390 1000 240} {10000 10000 600}}
    topmetal2 {{5000 50000 5000}}
}

set lub_limit_nm 20000
set lub_step_nm 50

# READ THE LAYOUT
if {[llength $argv] != 1} { fail "usage: kitrules.tcl FILE.mag" }
set path [lindex $argv 0]
if {![file isfile $path] || ![file readable $path]} { fail "cannot read $path" }
set handle [open $path]
set text [read $handle]
close $handle
set lines [split [string trimright $text \n] \n]
if {[lindex $lines 0] ne "magic"} { fail "$path does not begin with the line 'magic'" }

# Integers are matched without leading zeros, which Tcl would read as octal.
set integer {-?(?:0|[1-9][0-9]*)}
set rect_line "^rect ($integer) ($integer) ($integer) ($integer)\$"

foreach role [dict keys $roles] { set shapes($role) {} }
set tech ""
set scale {}
set section ""
set ended 0
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set where "line $number of $path"
    if {$ended} { fail "$where follows << end >>" }

    if {[regexp {^<< (\S+) >>$} $line -> name]} {
        if {$tech eq ""} { fail "$path has no tech line before its first section" }
        if {$scale eq ""} { fail "$path has no magscale line, so its unit is unknown" }
        if {$name eq "dnwell"} { fail "$where: deep n-well isolates its own substrate, which LU.b here does not handle" }
        if {$name ni {labels properties end} && ![dict exists $types $name]} {
            fail "$where: unknown layer '$name'"
        }
        if {$name eq "end"} { set ended 1 }
        set section $name
        continue
    }

    if {$section eq ""} {
        if {[regexp {^tech (\S+)$} $line -> tech]} {
            if {$tech ne "ihp-sg13g2"} { fail "$where: tech $tech has no known lambda" }
        } elseif {[regexp {^magscale ([1-9][0-9]*) ([1-9][0-9]*)$} $line -> numerator denominator]} {
            set scale [list $numerator $denominator]
        } elseif {[string match "magscale *" $line]} {
            fail "$where: '$line' gives no unit"
        } elseif {![regexp {^timestamp \d+$} $line]} {
            fail "$where: '$line' is not a header line"
        }
        continue
    }

    if {[string match "use *" $line]} { fail "$where places a subcell, so $path is not flat" }
    switch -- $section {
        labels {
            if {![regexp {^(rlabel|flabel|port) } $line]} { fail "$where: '$line' is not a label" }
        }
        properties {
            if {![string match "string *" $line]} { fail "$where: '$line' is not a property" }
        }
        default {
            if {![regexp $rect_line $line -> x1 y1 x2 y2]} {
                fail "$where: '$line' is not a rect line"
            }
            if {$x1 >= $x2 || $y1 >= $y2} { fail "$where: empty rectangle" }
            foreach role [dict get $types $section] {
                lappend shapes($role) [list $x1 $y1 $x2 $y2]
            }
        }
    }
}
if {!$ended} { fail "$path has no << end >> line, so it may be cut short" }

# UNITS
# Lambda of the ihp-sg13g2 tech is 10 nm, and magscale N D makes one file unit N/D lambda. Every
# length is kept as an integer in units of 1/D nm, so that no rounding enters the comparisons.
lassign $scale numerator denominator
set factor [expr {10 * $numerator}]
set per_um [expr {1000.0 * $denominator}]
foreach role [array names shapes] {
    set scaled {}
    foreach rect $shapes($role) {
        lappend scaled [lmap value $rect { expr {$value * $factor} }]
    }
    set shapes($role) $scaled
}

proc nm {value} {
    return [expr {$value * $::denominator}]
}

proc um {value} {
    return [format %.3f [expr {$value / $::per_um}]]
}

# REGIONS
# A region is a list of rectangles {x1 y1 x2 y2}. banded sweeps one or more regions upward and
# returns, for each slab between consecutive edges, {y1 y2 intervals ...} with the merged x
# intervals of each region in that slab. Slabs where every region is empty are left out.
proc merge_intervals {pairs} {
    set merged {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair a b
        if {[llength $merged] && $a <= [lindex $merged end]} {
            if {$b > [lindex $merged end]} { lset merged end $b }
        } else {
            lappend merged $a $b
        }
    }
    return $merged
}

proc banded {args} {
    set events {}
    set count [llength $args]
    for {set k 0} {$k < $count} {incr k} {
        set active($k) {}
        foreach rect [lindex $args $k] {
            lassign $rect x1 y1 x2 y2
            lappend events [list $y1 $k "$x1 $x2" 1] [list $y2 $k "$x1 $x2" -1]
        }
    }
    set events [lsort -integer -index 0 $events]

    set slabs {}
    set total [llength $events]
    set i 0
    while {$i < $total} {
        set y [lindex $events $i 0]
        while {$i < $total && [lindex $events $i 0] == $y} {
            lassign [lindex $events $i] - k interval step
            dict incr active($k) $interval $step
            if {[dict get $active($k) $interval] == 0} { dict unset active($k) $interval }
            incr i
        }
        if {$i == $total} break

        set slab [list $y [lindex $events $i 0]]
        set empty 1
        for {set k 0} {$k < $count} {incr k} {
            set merged [merge_intervals [dict keys $active($k)]]
            if {[llength $merged]} { set empty 0 }
            lappend slab $merged
        }
        if {!$empty} { lappend slabs $slab }
    }
    return $slabs
}

# Stacks of equal intervals from slabs {y1 y2 intervals}: each interval is carried up through the
# slabs that repeat it and touch, and each stack is returned as {a b bottom top}.
proc stacks {slabs} {
    set result {}
    set open {}
    foreach slab $slabs {
        lassign $slab y1 y2 intervals
        set next {}
        foreach {a b} $intervals {
            set bottom $y1
            if {[dict exists $open "$a $b"]} {
                lassign [dict get $open "$a $b"] start top
                if {$top == $y1} {
                    set bottom $start
                    dict unset open "$a $b"
                }
            }
            dict set next "$a $b" [list $bottom $y2]
        }
        dict for {interval span} $open { lappend result [concat $interval $span] }
        set open $next
    }
    dict for {interval span} $open { lappend result [concat $interval $span] }
    return $result
}

# Rectangles {x1 y1 x2 y2} from slabs {y1 y2 intervals}.
proc slab_rects {slabs} {
    set rects {}
    foreach stack [stacks $slabs] {
        lassign $stack a b bottom top
        lappend rects [list $a $bottom $b $top]
    }
    return $rects
}

proc union {region} {
    return [slab_rects [banded $region]]
}

proc subtract_intervals {keep cut} {
    set result {}
    foreach {a b} $keep {
        foreach {c d} $cut {
            if {$d <= $a || $c >= $b} continue
            if {$c > $a} { lappend result $a $c }
            set a [expr {max($a, $d)}]
            if {$a >= $b} break
        }
        if {$a < $b} { lappend result $a $b }
    }
    return $result
}

proc difference {region cut} {
    set slabs {}
    foreach slab [banded $region $cut] {
        lassign $slab y1 y2 keep removed
        set left [subtract_intervals $keep $removed]
        if {[llength $left]} { lappend slabs [list $y1 $y2 $left] }
    }
    return [slab_rects $slabs]
}

proc transpose {region} {
    return [lmap rect $region { lassign $rect x1 y1 x2 y2; list $y1 $x1 $y2 $x2 }]
}

# An interval that is exactly 2 * half wide erodes to nothing, so a line must be wider than the
# rule's width to be wide.
proc erode_x {region half} {
    set slabs {}
    foreach slab [banded $region] {
        lassign $slab y1 y2 intervals
        set kept {}
        foreach {a b} $intervals {
            if {$b - $a > 2 * $half} { lappend kept [expr {$a + $half}] [expr {$b - $half}] }
        }
        if {[llength $kept]} { lappend slabs [list $y1 $y2 $kept] }
    }
    return [slab_rects $slabs]
}

# Opening by a square of side 2 * half: the parts of the region that lie in some square of that
# size inside it. A square is a horizontal segment swept along a vertical one, so the erosion
# runs along x and then along y.
proc wide_part {region half} {
    set core [transpose [erode_x [transpose [erode_x $region $half]] $half]]
    set grown [lmap rect $core {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }]
    return [union $grown]
}

# Connected pieces of a region; rectangles that share an edge of some length are joined.
proc count_pieces {region} {
    set count [llength $region]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    set keys {}
    for {set i 0} {$i < $count} {incr i} { lappend keys [list $i [lindex $region $i 0]] }
    set order [lmap key [lsort -integer -index 1 $keys] { lindex $key 0 }]

    for {set p 0} {$p < $count} {incr p} {
        set i [lindex $order $p]
        lassign [lindex $region $i] ax1 ay1 ax2 ay2
        for {set q [expr {$p + 1}]} {$q < $count} {incr q} {
            set j [lindex $order $q]
            lassign [lindex $region $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$overlap_x < 0 || $overlap_y < 0 || ($overlap_x == 0 && $overlap_y == 0)} continue
            set root_i $i
            while {$parent($root_i) != $root_i} { set root_i $parent($root_i) }
            set root_j $j
            while {$parent($root_j) != $root_j} { set root_j $parent($root_j) }
            set parent($root_i) $root_j
        }
    }
    set roots 0
    for {set i 0} {$i < $count} {incr i} {
        if {$parent($i) == $i} { incr roots }
    }
    return $roots
}

# FACING EDGES
# In each slab, every empty gap between two metal intervals is taken where the wide part reaches
# one of its sides. A gap whose two sides stay put from slab to slab is one pair of facing edges,
# and the length that it spans is the parallel run. A notch of one shape counts as a space.
# Returns {gap run x y} for gaps across x, with (x, y) the lower end of the left edge.
proc facing_runs {metal wide} {
    set gap_slabs {}
    foreach slab [banded $metal $wide] {
        lassign $slab y1 y2 metal_intervals wide_intervals
        set wide_starts {}
        set wide_ends {}
        foreach {a b} $wide_intervals {
            dict set wide_starts $a 1
            dict set wide_ends $b 1
        }

        set gaps {}
        foreach {- left} [lrange $metal_intervals 0 end-2] {right -} [lrange $metal_intervals 2 end] {
            if {![dict exists $wide_ends $left] && ![dict exists $wide_starts $right]} continue
            lappend gaps $left $right
        }
        lappend gap_slabs [list $y1 $y2 $gaps]
    }

    set runs {}
    foreach stack [stacks $gap_slabs] {
        lassign $stack left right bottom top
        lappend runs [list [expr {$right - $left}] [expr {$top - $bottom}] $left $bottom]
    }
    return $runs
}

# LU.B
# The distance from a point to its nearest tie changes by at most 1 um per um, so its largest
# value over an N+ rectangle is searched on a grid that takes in the rectangle's edges, with a
# step of at most 50 nm in x and y. Every point lies within 36 nm of a grid point, so the figure
# reads low by 36 nm at most. Rectangles are visited by falling upper bound (the distance from
# the nearest tie to the rectangle's farthest corner), and the search stops once no bound
# exceeds the worst distance found.
proc rect_gap {ax1 ay1 ax2 ay2 bx1 by1 bx2 by2} {
    return [expr {hypot(max($bx1 - $ax2, 0, $ax1 - $bx2), max($by1 - $ay2, 0, $ay1 - $by2))}]
}

proc nearest_tie {x y ties} {
    set nearest Inf
    foreach tie $ties {
        set distance [rect_gap $x $y $x $y {*}$tie]
        if {$distance < $nearest} { set nearest $distance }
    }
    return $nearest
}

set nplus [difference $shapes(nplus) $shapes(nwell)]
set ties [difference $shapes(tie) $shapes(nwell)]
if {[llength $nplus] == 0} { fail "$path has no N+ area outside an N-well" }
if {[llength $ties] == 0} { fail "$path has N+ outside an N-well but no substrate tie" }

set bounded {}
foreach rect $nplus {
    lassign $rect x1 y1 x2 y2
    set bound Inf
    foreach tie $ties {
        set far 0.0
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set far [expr {max($far, [rect_gap $x $y $x $y {*}$tie])}]
        }
        set bound [expr {min($bound, $far)}]
    }
    lappend bounded [list $bound $rect]
}

set worst -1.0
set worst_point {}
set step [nm $lub_step_nm]
foreach entry [lsort -real -decreasing -index 0 $bounded] {
    lassign $entry bound rect
    if {$bound <= $worst} break
    lassign $rect x1 y1 x2 y2
    set near {}
    foreach tie $ties {
        if {[rect_gap $x1 $y1 $x2 $y2 {*}$tie] <= $bound} { lappend near $tie }
    }

    set columns [expr {int(ceil(($x2 - $x1) / double($step)))}]
    set rows [expr {int(ceil(($y2 - $y1) / double($step)))}]
    for {set i 0} {$i <= $columns} {incr i} {
        set x [expr {$x1 + ($x2 - $x1) * $i / double($columns)}]
        for {set j 0} {$j <= $rows} {incr j} {
            set y [expr {$y1 + ($y2 - $y1) * $j / double($rows)}]
            set distance [nearest_tie $x $y $near]
            if {$distance > $worst} {
                set worst $distance
                set worst_point [list $x $y]
            }
        }
    }
}

# FIGURES
puts "lub_max_um = [um $worst]"
puts "lub_worst_x_um = [um [lindex $worst_point 0]]"
puts "lub_worst_y_um = [um [lindex $worst_point 1]]"
if {$worst > [nm $lub_limit_nm]} {
    puts "LU.b: the N+ point at ([um [lindex $worst_point 0]], [um [lindex $worst_point 1]]) um lies [um $worst] um from the nearest tie"
}

# The smallest space is taken beside the lines of the first tier, which take in those of the
# second. A pair of edges that breaks both tiers counts twice.
dict for {layer tiers} $wide_rules {
    set metal [union $shapes($layer)]
    set violations 0
    set smallest {}
    for {set tier 0} {$tier < [llength $tiers]} {incr tier} {
        lassign [lmap value [lindex $tiers $tier] { nm $value }] width run space
        set wide [wide_part $metal [expr {$width / 2}]]
        if {$tier == 0} {
            set pieces [count_pieces $wide]
            puts "wide_lines_$layer = $pieces"
            if {$pieces == 0} { puts "$layer: no line wider than [um $width] um" }
        }

        foreach direction {x y} {
            if {$direction eq "x"} {
                set runs [facing_runs $metal $wide]
            } else {
                set runs [facing_runs [transpose $metal] [transpose $wide]]
            }
            foreach found $runs {
                lassign $found gap length u v
                if {$length <= $run} continue
                if {$tier == 0 && ($smallest eq "" || $gap < $smallest)} { set smallest $gap }
                if {$gap < $space} {
                    incr violations
                    set place [expr {$direction eq "x" ? "([um $u], [um $v])" : "([um $v], [um $u])"}]
                    puts "$layer: space [um $gap] um under [um $space] um over a run of [um $length] um at $place um"
                }
            }
        }
    }
    puts "wide_space_violations_$layer = $violations"
    if {$smallest ne ""} { puts "wide_space_min_um_$layer = [um $smallest]" }
}
