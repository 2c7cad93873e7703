# Run by openroad with STA_CORNER (slow or fast), STA_LIBERTY, STA_RESULTS and STA_SDC set.
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

# ROUTED DESIGN
read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
check_setup -verbose

# ROUTE VIOLATIONS
proc marker_count {category} {
    set count [$category getMarkerCount]
    foreach sub [$category getMarkerCategories] {
        incr count [marker_count $sub]
    }
    return $count
}
set drc [[ord::get_db_block] findMarkerCategory DRC]
if {$drc eq "NULL" || $drc eq ""} {
    error "6_final.odb holds no DRC markers from detailed routing"
}
puts "route_violations = [marker_count $drc]"

# SLACK
puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min]]
