package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts butterfly.tcl]
set cases [file join $root tests cases]

# Runs the script on one case folder and returns {exit-code figures message}.
proc butterfly {name} {
    global script cases env
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [catch {exec [info nameofexecutable] $script [file join $cases $name] 2>@1} output options]
    array set env $saved
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} { set status 1 }
        return [list $status {} $output]
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list 0 $figures {}]
}

proc figure {result name} {
    return [format %.1f [dict get [lindex $result 1] $name]]
}

# KNOWN ANSWERS
# Ideal inverters, 1 V down to 0 V between 0.4 V and 0.6 V in, give squares of 0.4 V.
test butterfly-known-1 {ideal symmetric inverters} -body {
    set result [butterfly butterfly_known]
    list [lindex $result 0] [figure $result read_snm_mv] [figure $result snm_lobe_q1_mv] \
        [figure $result snm_lobe_q0_mv]
} -result {0 400.0 400.0 400.0}

# A low level of 0.1 V, as in a read, gives 7/22 V.
test butterfly-read-1 {low level lifted by the access device} -body {
    set result [butterfly butterfly_read]
    list [lindex $result 0] [figure $result read_snm_mv] [figure $result snm_lobe_q1_mv] \
        [figure $result snm_lobe_q0_mv]
} -result {0 318.2 318.2 318.2}

# The square of the known case sits in the q = 1 lobe from q = 0.6 V, qb = 0 V.
test butterfly-square-1 {corner of the square, known case} -body {
    set result [butterfly butterfly_known]
    list [figure $result snm_square_q_v] [figure $result snm_square_qb_v]
} -result {0.6 0.0}

# WORST LOBE IN BOTH ORDERS
# The inverter driving qb switches between 0.3 V and 0.5 V, the other between 0.4 V and 0.6 V,
# so the q = 1 lobe is 5/12 V and the q = 0 lobe 19/60 V.
test butterfly-order-1 {q = 0 lobe smaller} -body {
    set result [butterfly butterfly_order_a]
    list [lindex $result 0] [figure $result read_snm_mv] [figure $result snm_lobe_q1_mv] \
        [figure $result snm_lobe_q0_mv]
} -result {0 316.7 416.7 316.7}

# The square is drawn in the smaller lobe, q below qb in the q = 0 lobe.
test butterfly-square-2 {corner of the square in the smaller lobe, both orders} -body {
    set first [butterfly butterfly_order_a]
    set second [butterfly butterfly_order_b]
    list [figure $first snm_square_q_v] [figure $first snm_square_qb_v] \
        [figure $second snm_square_q_v] [figure $second snm_square_qb_v]
} -result {0.0 0.6 0.6 0.0}

test butterfly-order-2 {q = 1 lobe smaller} -body {
    set result [butterfly butterfly_order_b]
    list [lindex $result 0] [figure $result read_snm_mv] [figure $result snm_lobe_q1_mv] \
        [figure $result snm_lobe_q0_mv]
} -result {0 316.7 316.7 416.7}

# BAD INPUT
test butterfly-missing-1 {missing half-curve} -body {
    set result [butterfly butterfly_missing]
    list [lindex $result 0] [string match *missing* [lindex $result 2]]
} -result {1 1}

test butterfly-missing-2 {missing folder} -body {
    lindex [butterfly butterfly_no_such_case] 0
} -result 1

test butterfly-empty-1 {empty half-curve} -body {
    set result [butterfly butterfly_empty]
    list [lindex $result 0] [string match *empty* [lindex $result 2]]
} -result {1 1}

test butterfly-garbled-1 {text after a number} -body {
    lindex [butterfly butterfly_garbled] 0
} -result 1

test butterfly-garbled-2 {nan in place of a voltage} -body {
    lindex [butterfly butterfly_nan] 0
} -result 1

test butterfly-garbled-3 {blank line inside the table} -body {
    lindex [butterfly butterfly_blank] 0
} -result 1

test butterfly-sweep-1 {too few points} -body {
    lindex [butterfly butterfly_short] 0
} -result 1

test butterfly-sweep-2 {sweep out of order} -body {
    lindex [butterfly butterfly_unsorted] 0
} -result 1

test butterfly-lobes-1 {inverters with a gain below one cross once} -body {
    set result [butterfly butterfly_monostable]
    list [lindex $result 0] [string match *bistable* [lindex $result 2]]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
