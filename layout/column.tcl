# A mirrored pair of column slices, as they hang below the array: the precharge at the array's
# edge, the write driver below it, and the sense amplifier in the write driver's opening.

set pitch 3.6

proc height {cell} {
    load $cell
    units internal
    box values {*}[property FIXED_BBOX]
    units microns
    lassign [box values] - bottom - top
    return [expr {$top - $bottom}]
}

set writedrv_top [expr {-[height precharge]}]
load writedrv
set senseamp_top [expr {$writedrv_top + [property sense_top]}]
load senseamp

# Magic would load the view of an earlier run and place the blocks a second time.
file delete -force column.mag

load column -silent
box values 0 0 0 0
foreach {column orientation} {0 0 1 h} {
    set x [expr {($column + 0.5) * $pitch}]
    foreach {cell y} [list precharge 0 writedrv $writedrv_top senseamp $senseamp_top] {
        box values $x $y $x $y
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}
save column

select top cell
drc check
drc catchup
puts "drc column: [drc list count total]"
gds write column.gds
quit -noprompt
