package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deck-test-[pid]]
file mkdir $scratch

# Makes a run folder of a bench under base, with a deck unless told otherwise.
proc run_of {base bench name {deck 1}} {
    set folder [file join $base spec $bench $name]
    file mkdir $folder
    if {$deck} { write_text [file join $folder run.sp] "* $bench\n" }
    return $folder
}

# TEXT FILES
test text-round-trip {the text comes back exactly, with no newline added} -body {
    set path [file join $scratch round_trip.txt]
    write_text $path "  first\n\nlast  "
    read_text $path
} -result "  first\n\nlast  "

test text-missing {a file that is not there fails} -body {
    catch {read_text [file join $scratch no_such_file.txt]}
} -result 1

test text-no-folder {a file in a folder that is not there is not written} -body {
    catch {write_text [file join $scratch no_such_folder out.txt] text}
} -result 1

test quoted-shell {a path with a quote and a space passes sh unchanged} -body {
    set path "/tmp/it's a run"
    expr {[exec sh -c "printf %s [quoted $path]"] eq $path}
} -result 1

# RUN FOLDERS
test folder-known {the one run folder of the bench is returned} -body {
    set base [file join $scratch known]
    set folder [run_of $base energy tt]
    expr {[run_folder $base energy] eq $folder}
} -result 1

test folder-none {a base without a run fails} -body {
    file mkdir [file join $scratch empty spec energy]
    catch {run_folder [file join $scratch empty] energy}
} -result 1

test folder-two {a base with two runs of the bench fails} -body {
    set base [file join $scratch two]
    run_of $base access ss_cold_temp_-40.0
    run_of $base access ss_cold_temp_85.0
    catch {run_folder $base access}
} -result 1

test folder-no-deck {a run folder without run.sp fails} -body {
    set base [file join $scratch no_deck]
    run_of $base energy tt 0
    catch {run_folder $base energy}
} -result 1

test folder-other-bench {the run of another bench is not taken} -body {
    set base [file join $scratch other]
    run_of $base access tt
    catch {run_folder $base energy}
} -result 1

# CONTROL SWAP
test control-known {the section gives way to the text, and every other line stays in order} -body {
    swap_control {{* title} r1 {.control} {tran 1n 10n} {.endc} {.end}} "NEW"
} -result {{* title} r1 NEW .end}

test control-missing {a deck without a .control section fails} -body {
    catch {swap_control {{* title} r1 .end} NEW}
} -result 1

test control-unclosed {a .control section without .endc fails} -body {
    catch {swap_control {{* title} .control {tran 1n 10n} .end} NEW}
} -result 1

test control-stray-endc {an .endc without a .control fails} -body {
    catch {swap_control {{* title} {tran 1n 10n} .endc .end} NEW}
} -result 1

test control-nested {a .control inside another fails} -body {
    catch {swap_control {.control .control .endc .endc} NEW}
} -result 1

# NGSPICE
test spiceinit-no-kit {a kit that is not there fails the copy} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set status [catch {copy_spiceinit $scratch}]
    set env(PDK_ROOT) $saved
    set status
} -result 1

test ngspice-known {a deck is run in its folder and its log is returned} -body {
    set folder [file join $scratch "divider run"]
    file mkdir $folder
    write_text [file join $folder divider.sp] \
        "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"vb = \$&v(b)\"\n.endc\n.end\n"
    set log [run_ngspice $folder divider]
    list [file tail $log] [regexp -line {^vb = 0\.5$} [read_text $log]]
} -result {divider.log 1}

test ngspice-no-folder {a folder that is not there leaves no log to read} -body {
    catch {read_text [run_ngspice [file join $scratch no_such_folder] divider]}
} -result 1

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
