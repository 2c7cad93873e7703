# TEXT FILES
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a path in single quotes for sh
proc quoted {path} {
    return '[string map {' '\\''} $path]'
}

# SIGNOFF DECKS
# signoff exits non-zero when a row of the run is missed. Only the deck of the run is needed here,
# so its status is not judged, and run_folder refuses a run that left no deck.
proc bench_folder {bench corner base args} {
    catch {exec signoff sim signoff/kunqcell.toml $bench --corner $corner --samples 0 -j 1 {*}$args \
        --out $base >@ stdout 2>@ stderr}
    return [run_folder $base $bench]
}

proc run_folder {base bench} {
    set folders [glob -nocomplain -type d -directory [file join $base spec $bench] *]
    if {[llength $folders] != 1 || ![file exists [file join [lindex $folders 0] run.sp]]} {
        error "expected one $bench run in $base"
    }
    return [lindex $folders 0]
}

# CONTROL SWAP
# Every .control section of the lines gives way to the text, which goes where its .endc was.
proc swap_control {lines control} {
    set kept {}
    set inside 0
    set swapped 0
    foreach line $lines {
        if {[string match .control* $line]} {
            if {$inside} { error "a .control section opens inside another" }
            set inside 1
            continue
        }
        if {[string match .endc* $line]} {
            if {!$inside} { error "an .endc closes no .control section" }
            set inside 0
            lappend kept $control
            incr swapped
            continue
        }
        if {!$inside} { lappend kept $line }
    }
    if {$inside} { error "a .control section has no .endc" }
    if {$swapped == 0} { error "the deck has no .control section" }
    return $kept
}

# NGSPICE RUN
# The kit's .spiceinit finds its OSDI models through PDK. ngspice exits 0 after a failed measure,
# so the caller judges the log, whose path is returned.
proc copy_spiceinit {folder} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
}

proc run_ngspice {folder name} {
    set ::env(PDK) ihp-sg13g2
    catch {exec sh -c "cd [quoted $folder] && ngspice -b $name.sp > $name.log 2>&1"}
    return [file join $folder $name.log]
}
