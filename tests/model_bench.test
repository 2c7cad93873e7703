package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_bench.tcl]

proc near {a b} { expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))} }

# SPICE NUMBERS
test number-suffix {suffixes scale, and a plain exponent stays} -body {
    list [near [spice_number 95f] 9.5e-14] [near [spice_number 0.1122p] 1.122e-13] \
        [near [spice_number 8.338e-17] 8.338e-17] [near [spice_number 2MEG] 2e6] [near [spice_number 3mF] 3e-3]
} -result {1 1 1 1 1}

test number-garbled {a value that is not a number fails} -body {
    catch {spice_number 1x5f}
} -result 1

# EXTRACTED WIRES
test wires-known {WL15 and RWL sums, continuation lines joined, the next subckt left out} -body {
    lassign [array_wires [file join $cases model_array.spice]] caps gates
    list [near [dict get $caps WL15] 4e-15] [near [dict get $caps RWL] 4e-15] \
        [near [dict get $caps WL0] 7e-15] $gates
} -result {1 1 1 8}

test wires-schematic {a schematic array has no wire capacitance on WL15} -body {
    lassign [array_wires [file join $cases model_array_schematic.spice]] caps gates
    list [dict exists $caps WL15] $gates
} -result {0 0}

test wires-missing {a missing netlist fails} -body {
    catch {array_wires [file join $cases no_such_netlist.spice]}
} -result 1

test wires-no-array {a netlist without the array fails} -body {
    catch {array_wires [file join $cases model_params_tt.svh]}
} -result 1

# FIGURES
test figures-known {figures are read, and a .meas result line is not taken} -body {
    set f [figures_of "t_rwl_ns = 0.45\nt_rwl                =  4.5e-10 targ=  2.4e-09\ni_read_ua = 81" test]
    list [dict get $f t_rwl_ns] [dict get $f i_read_ua] [dict exists $f t_rwl]
} -result {0.45 81 0}

test figures-garbled {a figure that is not a number fails} -body {
    catch {figures_of "c_bl_ff = 2l" test}
} -result 1

test figures-twice {a figure given twice fails} -body {
    catch {figures_of "c_bl_ff = 21\nc_bl_ff = 21" test}
} -result 1

test figures-missing {a figure that was not printed fails} -body {
    catch {need [figures_of "t_sae_ns = 0.15" test] {t_sae_ns t_sense_one_ns} test}
} -result 1

# WORST PICK IN BOTH ORDERS
test worst-first {the slower sense time first} -body { worst {0.25 0.21} } -result 0.25
test worst-last {the slower sense time last} -body { worst {0.21 0.25} } -result 0.25
test worst-empty {nothing to pick from fails} -body { catch {worst {}} } -result 1

test error-known {a model 10% slow and one 10% fast both read 10%, not 20 or 5} -body {
    list [near [access_error_pct {{1.1 1.0}}] 10] [near [access_error_pct {{0.9 1.0}}] 10]
} -result {1 1}

test error-rise-worse {the rising read is the worse, listed first} -body {
    near [access_error_pct {{1.0 0.8} {1.0 1.25}}] 25
} -result 1

test error-fall-worse {the falling read is the worse, listed last} -body {
    near [access_error_pct {{1.0 1.25} {1.0 0.8}}] 25
} -result 1

test error-bad-time {a macro time that is not above 0 fails} -body {
    catch {access_error_pct {{1.0 0}}}
} -result 1

# MODEL READS
# The model's two reads take 2.0 ns with the case's parameters. A file of the same name with
# T_RWL_NS at 0.5 ns, in the working folder, must not be taken instead.
test reads-known {the named parameters are compiled, not a file in the working folder} -setup {
    set work [makeDirectory model_reads_work]
    makeFile [string map {"T_RWL_NS = 1.0;" "T_RWL_NS = 0.5;"} \
        [read_text [file join $cases model_reads kunqcell_params.svh]]] kunqcell_params.svh $work
    set here [pwd]
    cd $work
} -body {
    set reads [model_reads [file join $cases model_reads] $work known]
    list [near [dict get $reads model_q_rise_ns] 2.0] [near [dict get $reads model_q_fall_ns] 2.0]
} -cleanup {
    cd $here
    removeDirectory model_reads_work
} -result {1 1}

test reads-missing {a parameter folder without the file fails} -setup {
    set work [makeDirectory model_reads_empty]
} -body {
    catch {model_reads $work $work missing}
} -cleanup {
    removeDirectory model_reads_empty
} -result 1

# REPLICA, SPLIT AND STANDBY
test replica-known {30 fF over 0.6 V at four cells of 50 uA is 0.09 ns} -body {
    near [replica_ns 30 1.2 0.6 4 50] 0.09
} -result 1

test split-known {80 uA for 0.15 ns into 20 fF is 0.6 V} -body {
    near [split_v 80 20 0.5 0.1 0.15 0.6] 0.6
} -result 1

test split-sign {a wordline that rises after SAE gives a negative split} -body {
    expr {[split_v 80 20 0.5 0.1 0.15 0.9] < 0}
} -result 1

test sleep-known {276 cells at 2 nA, 10 nA of sleep block and 16 columns at 1 nA are 0.578 uA} -body {
    near [sleep_ua {1 3} 10 {0.5 1.5}] 0.578
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
