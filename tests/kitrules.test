package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts kitrules.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kitrules-test-[pid]]
file mkdir $scratch

# Writes a flat .mag from {layer {{x1 y1 x2 y2} ...} ...} in um and returns its path. The
# default header gives 5 nm units (magscale 1 2 of a 10 nm lambda).
proc layout {name sections {header {magic {tech ihp-sg13g2} {magscale 1 2} {timestamp 0}}}} {
    set per_um 200.0
    foreach line $header {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set per_um [expr {100.0 * $denominator / $numerator}]
        }
    }
    set text [join $header \n]\n
    foreach {layer rects} $sections {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect [join [lmap value $rect { expr {round($value * $per_um)} }]]\n"
        }
    }
    append text "<< end >>\n"
    return [write $name $text]
}

proc write {name text} {
    global scratch
    set path [file join $scratch $name.mag]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs the script and returns its figures as a dict, or "error" when it exits non-zero.
proc kitrules {path} {
    global script
    if {[catch {exec [info nameofexecutable] $script $path 2>@1} output]} {
        return error
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    dict set figures text $output
    return $figures
}

# Runs the script and returns 1 when it exits non-zero with a message that matches pattern.
proc refused {path pattern} {
    global script
    if {![catch {exec [info nameofexecutable] $script $path 2>@1} output]} { return 0 }
    return [string match $pattern $output]
}

proc near {a b} { expr {abs($a - $b) < 0.1} }

# Both rules need an N+ area and its tie, so the metal cases carry this pair.
set feol {ndiff {{0 -10 1 -9}} psubdiff {{2 -10 3 -9}}}

# LU.B KNOWN DISTANCES
test lub-19 {tie 19 um from the far side of an N+ area} -body {
    set f [kitrules [layout lub_19 {ndiff {{0 0 1 1}} psubdiff {{19 0 21 1}}}]]
    list [near [dict get $f lub_max_um] 19.0] [near [dict get $f lub_worst_x_um] 0.0]
} -result {1 1}

test lub-21 {tie 21 um from the far side of an N+ area} -body {
    set f [kitrules [layout lub_21 {ndiff {{0 0 1 1}} psubdiff {{21 0 23 1}}}]]
    list [near [dict get $f lub_max_um] 21.0] [string match {*LU.b: the N+ point*} [dict get $f text]]
} -result {1 1}

test lub-diagonal {distance to a tie off the diagonal is Euclidean, 13 * sqrt(2) um} -body {
    set f [kitrules [layout lub_diagonal {ndiff {{0 0 1 1}} psubdiff {{13 13 15 15}}}]]
    near [dict get $f lub_max_um] 18.385
} -result 1

test lub-between {farthest point midway between two ties, inside the area} -body {
    set f [kitrules [layout lub_between {ndiff {{0 0 30 1}} psubdiff {{-1 0 0 1} {35.4 0 36.4 1}}}]]
    list [near [dict get $f lub_max_um] 17.7] [near [dict get $f lub_worst_x_um] 17.7]
} -result {1 1}

test lub-contact-types {N+ drawn as a transistor and a contact, tie as ptap} -body {
    set f [kitrules [layout lub_types {nmos {{0 0 0.5 1}} ndiffc {{0.5 0 1 1}} ptapdiffcont {{19 0 21 1}}}]]
    near [dict get $f lub_max_um] 19.0
} -result 1

# N-WELL
test lub-well-whole {an N+ area inside an N-well is not counted} -body {
    set f [kitrules [layout lub_well {
        nwell {{59 -1 62 2}} ndiff {{0 0 1 1} {60 0 61 1}} psubdiff {{19 0 21 1}}
    }]]
    near [dict get $f lub_max_um] 19.0
} -result 1

test lub-well-part {only the part of an N+ area outside the well counts} -body {
    set f [kitrules [layout lub_well_part {nwell {{-1 -1 5 2}} ndiff {{0 0 10 1}} psubdiff {{24 0 26 1}}}]]
    list [near [dict get $f lub_max_um] 19.0] [near [dict get $f lub_worst_x_um] 5.0]
} -result {1 1}

# LU.B WORST PICK IN BOTH ORDERS
test lub-order-worst-first {the area 17 um from its tie comes first} -body {
    set f [kitrules [layout lub_order_a {
        ndiff {{0 0 1 1} {0 100 1 101}} psubdiff {{17 0 19 1} {12 100 14 101}}
    }]]
    list [near [dict get $f lub_max_um] 17.0] [expr {[dict get $f lub_worst_y_um] <= 1.0}]
} -result {1 1}

test lub-order-worst-last {the area 17 um from its tie comes last} -body {
    set f [kitrules [layout lub_order_b {
        ndiff {{0 100 1 101} {0 0 1 1}} psubdiff {{12 100 14 101} {17 0 19 1}}
    }]]
    list [near [dict get $f lub_max_um] 17.0] [expr {[dict get $f lub_worst_y_um] <= 1.0}]
} -result {1 1}

# UNITS
test unit-magscale-1-1 {10 nm units read the same 19 um} -body {
    set f [kitrules [layout lub_scale {ndiff {{0 0 1 1}} psubdiff {{19 0 21 1}}} \
        {magic {tech ihp-sg13g2} {magscale 1 1} {timestamp 0}}]]
    near [dict get $f lub_max_um] 19.0
} -result 1

# WIDE METAL1
# A 0.5 um line 5 um long, with a narrow neighbour above it over the whole run.
test met1-at-space {neighbour at 0.22 um} -body {
    set f [kitrules [layout met1_at [concat $feol {metal1 {{0 0 5 0.5} {0 0.72 5 0.88}}}]]]
    list [dict get $f wide_lines_metal1] [dict get $f wide_space_violations_metal1] \
        [dict get $f wide_space_min_um_metal1]
} -result {1 0 0.220}

test met1-below-space {neighbour at 0.21 um} -body {
    set f [kitrules [layout met1_below [concat $feol {metal1 {{0 0 5 0.5} {0 0.71 5 0.87}}}]]]
    list [dict get $f wide_space_violations_metal1] [dict get $f wide_space_min_um_metal1]
} -result {1 0.210}

test met1-width-at-rule {a line exactly 0.3 um wide is not wide} -body {
    set f [kitrules [layout met1_narrow [concat $feol {metal1 {{0 0 5 0.3} {0 0.5 5 0.66}}}]]]
    list [dict get $f wide_lines_metal1] [dict get $f wide_space_violations_metal1] \
        [dict exists $f wide_space_min_um_metal1]
} -result {0 0 0}

test met1-width-over-rule {a line 0.31 um wide is wide} -body {
    set f [kitrules [layout met1_wider [concat $feol {metal1 {{0 0 5 0.31} {0 0.51 5 0.67}}}]]]
    list [dict get $f wide_lines_metal1] [dict get $f wide_space_violations_metal1]
} -result {1 1}

# A vertical wide line with a neighbour 0.2 um to its right, so the run lies along y.
test met1-run-under {run of 0.95 um} -body {
    set f [kitrules [layout run_under [concat $feol {metal1 {{0 0 0.5 5} {0.7 1 0.86 1.95}}}]]]
    list [dict get $f wide_space_violations_metal1] [dict exists $f wide_space_min_um_metal1]
} -result {0 0}

test met1-run-at-rule {run of exactly 1 um} -body {
    set f [kitrules [layout run_at [concat $feol {metal1 {{0 0 0.5 5} {0.7 1 0.86 2}}}]]]
    dict get $f wide_space_violations_metal1
} -result 0

test met1-run-over {run of 1.05 um} -body {
    set f [kitrules [layout run_over [concat $feol {metal1 {{0 0 0.5 5} {0.7 1 0.86 2.05}}}]]]
    list [dict get $f wide_space_violations_metal1] [dict get $f wide_space_min_um_metal1]
} -result {1 0.200}

test met1-10um-tier {a 12 um wide block with a neighbour at 0.5 um over 15 um} -body {
    set f [kitrules [layout met1_block [concat $feol {metal1 {{0 0 12 15} {12.5 0 12.7 15}}}]]]
    list [dict get $f wide_space_violations_metal1] [dict get $f wide_space_min_um_metal1]
} -result {1 0.500}

test met1-10um-tier-clear {the same block with its neighbour at 0.6 um} -body {
    set f [kitrules [layout met1_block_clear [concat $feol {metal1 {{0 0 12 15} {12.6 0 12.8 15}}}]]]
    dict get $f wide_space_violations_metal1
} -result 0

test met1-contact-neighbour {a diffusion contact carries Metal1} -body {
    set f [kitrules [layout met1_contact [concat $feol {metal1 {{0 0 5 0.5}} ndiffc {{1 0.7 2.5 0.86}}}]]]
    list [dict get $f wide_space_violations_metal1] [dict get $f wide_space_min_um_metal1]
} -result {1 0.200}

# WIDE METAL2
test met2-at-space {neighbour at 0.24 um} -body {
    set f [kitrules [layout met2_at [concat $feol {metal2 {{0 0 5 0.5} {0 0.74 5 0.94}}}]]]
    list [dict get $f wide_lines_metal2] [dict get $f wide_space_violations_metal2] \
        [dict get $f wide_space_min_um_metal2]
} -result {1 0 0.240}

test met2-below-space {neighbour at 0.23 um} -body {
    set f [kitrules [layout met2_below [concat $feol {metal2 {{0 0 5 0.5} {0 0.73 5 0.93}}}]]]
    list [dict get $f wide_space_violations_metal2] [dict get $f wide_space_min_um_metal2]
} -result {1 0.230}

test met2-width-rule {a 0.35 um line is wide on Metal1 but not on Metal2} -body {
    set f [kitrules [layout met2_width [concat $feol {
        metal1 {{0 0 5 0.35} {0 0.55 5 0.71}} metal2 {{0 0 5 0.35} {0 0.55 5 0.75}}
    }]]]
    list [dict get $f wide_space_violations_metal1] [dict get $f wide_lines_metal2] \
        [dict get $f wide_space_violations_metal2]
} -result {1 0 0}

test met2-via-neighbour {a via2 carries Metal2} -body {
    set f [kitrules [layout met2_via [concat $feol {metal2 {{0 0 5 0.5}} via2 {{1 0.7 2.5 0.9}}}]]]
    list [dict get $f wide_space_violations_metal2] [dict get $f wide_space_violations_metal3]
} -result {1 0}

# TOPMETAL2
test topmetal2-below {a 6 um line 60 um long with a neighbour at 4.9 um} -body {
    set f [kitrules [layout tm2_below [concat $feol {metal7 {{0 0 6 60} {10.9 0 12.9 60}}}]]]
    list [dict get $f wide_space_violations_topmetal2] [dict get $f wide_space_min_um_topmetal2]
} -result {1 4.900}

test topmetal2-at {the same line with its neighbour at 5 um} -body {
    set f [kitrules [layout tm2_at [concat $feol {metal7 {{0 0 6 60} {11 0 13 60}}}]]]
    dict get $f wide_space_violations_topmetal2
} -result 0

# WIDE SPACING WORST PICK IN BOTH ORDERS
test met1-order-worst-first {neighbours at 0.19 um and 0.21 um, the closer first} -body {
    set f [kitrules [layout met1_order_a [concat $feol {metal1 {{0 0.69 5 0.85} {0 0 5 0.5} {0 -0.37 5 -0.21}}}]]]
    list [dict get $f wide_space_violations_metal1] [dict get $f wide_space_min_um_metal1]
} -result {2 0.190}

test met1-order-worst-last {neighbours at 0.21 um and 0.19 um, the closer last} -body {
    set f [kitrules [layout met1_order_b [concat $feol {metal1 {{0 -0.37 5 -0.21} {0 0 5 0.5} {0 0.69 5 0.85}}}]]]
    list [dict get $f wide_space_violations_metal1] [dict get $f wide_space_min_um_metal1]
} -result {2 0.190}

test no-wide-line {a layer with no wide line says so and counts nothing} -body {
    set f [kitrules [layout no_wide [concat $feol {metal3 {{0 0 5 0.2} {0 0.4 5 0.6}}}]]]
    list [dict get $f wide_lines_metal3] [dict get $f wide_space_violations_metal3] \
        [dict exists $f wide_space_min_um_metal3] [string match {*metal3: no line wider*} [dict get $f text]]
} -result {0 0 0 1}

# KIT TYPES
# One rectangle of every type in the kit's tech file must read without an unknown layer. Deep
# n-well is refused on purpose and is left out.
test kit-types {every type of the kit's Magic tech is known} -body {
    set handle [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]]
    set text [read $handle]
    close $handle
    regexp {\ntypes\n(.*?)\nend\n} $text -> block
    set names {}
    foreach line [split $block \n] {
        if {[regexp {^\s*-?[a-z0-9]+\s+([a-z0-9]+)} $line -> name] && $name ne "dnwell"} { lappend names $name }
    }
    set sections $feol
    set x 0
    foreach name $names {
        lappend sections $name [list [list $x 50 [expr {$x + 1}] 51]]
        incr x 2
    }
    list [expr {[llength $names] > 100}] [expr {[kitrules [layout kit_types $sections]] ne "error"}]
} -result {1 1}

# BAD INPUT
set header "magic\ntech ihp-sg13g2\nmagscale 1 2\n"
set body "<< ndiff >>\nrect 0 0 200 200\n<< psubdiff >>\nrect 400 0 600 200\n"

test missing-file {a missing file fails} -body {
    refused [file join $scratch no_such_layout.mag] {*cannot read*}
} -result 1

test empty-file {an empty file fails} -body {
    refused [write empty ""] {*does not begin with the line 'magic'*}
} -result 1

test garbled-rect-short {a rect line with three numbers fails} -body {
    refused [write garbled_short "${header}<< ndiff >>\nrect 0 0 200\n<< end >>\n"] {*is not a rect line*}
} -result 1

test garbled-rect-word {a rect line with a word for a number fails} -body {
    refused [write garbled_word "${header}<< ndiff >>\nrect 0 0 2o0 200\n<< end >>\n"] {*is not a rect line*}
} -result 1

test garbled-rect-octal {a number with a leading zero fails} -body {
    refused [write garbled_octal "${header}<< ndiff >>\nrect 0 0 010 200\n<< end >>\n"] {*is not a rect line*}
} -result 1

test garbled-rect-empty {a rectangle with no area fails} -body {
    refused [write garbled_empty "${header}<< ndiff >>\nrect 0 0 0 200\n<< end >>\n"] {*empty rectangle*}
} -result 1

test garbled-header {a stray line in the header fails} -body {
    refused [write garbled_header "${header}scale 1 2\n${body}<< end >>\n"] {*is not a header line*}
} -result 1

test missing-header {a file without the magic line fails} -body {
    refused [write no_header "tech ihp-sg13g2\nmagscale 1 2\n${body}<< end >>\n"] {*does not begin with the line 'magic'*}
} -result 1

test missing-magscale {a file without magscale has no known unit} -body {
    refused [write no_magscale "magic\ntech ihp-sg13g2\n${body}<< end >>\n"] {*unit is unknown*}
} -result 1

test zero-magscale {magscale 0 2 is no unit} -body {
    refused [write zero_magscale "magic\ntech ihp-sg13g2\nmagscale 0 2\n${body}<< end >>\n"] {*gives no unit*}
} -result 1

test unknown-tech {another tech has no known lambda} -body {
    refused [write nokit "magic\ntech nokit\nmagscale 1 2\n${body}<< end >>\n"] {*tech nokit*}
} -result 1

test unknown-layer {a layer that the kit does not have fails} -body {
    refused [write unknown_layer "${header}${body}<< nokitmetal >>\nrect 0 0 200 200\n<< end >>\n"] {*unknown layer*}
} -result 1

test not-flat {a subcell fails} -body {
    refused [write not_flat "${header}${body}use cell cell_0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n"] {*not flat*}
} -result 1

test cut-short {a file without << end >> fails} -body {
    refused [write cut_short "${header}${body}"] {*cut short*}
} -result 1

test deep-nwell {deep n-well is refused} -body {
    refused [write deep_nwell "${header}<< dnwell >>\nrect -1000 -1000 1000 1000\n${body}<< end >>\n"] {*deep n-well*}
} -result 1

test no-nplus {a file with no N+ area fails} -body {
    refused [layout no_nplus {psubdiff {{2 0 3 1}} metal1 {{0 0 5 0.5}}}] {*no N+ area*}
} -result 1

test nplus-only-in-well {N+ only inside an N-well leaves LU.b nothing to measure} -body {
    refused [layout nplus_in_well {nwell {{-1 -1 2 2}} ntapdiff {{0 0 1 1}} psubdiff {{4 0 5 1}}}] {*no N+ area*}
} -result 1

test no-tie {N+ with no substrate tie fails} -body {
    refused [layout no_tie {ndiff {{0 0 1 1}} pdiff {{2 0 3 1}}}] {*no substrate tie*}
} -result 1

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
