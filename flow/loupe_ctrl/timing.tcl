# ------------------------------------------------------------------------------
# timing.tcl
# Routed controller timed at the slow and fast corners
# ------------------------------------------------------------------------------

# Run through the stock flow's 'run' target, which exports its variables

# ---------------------------------------------------------------- libraries
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

# ---------------------------------------------------------------- design
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_cmd_units -time ns

# ---------------------------------------------------------------- checks
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        puts "=== $corner $delay"
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 3
    }
}
puts "=== all"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ---------------------------------------------------------------- size
set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die    [$block getDieArea]
set logic  0
set others 0
foreach instance [$block getInsts] {
    if {[string match CORE_* [[$instance getMaster] getType]]} {
        incr others
    } else {
        incr logic
    }
}
puts [format "layout: %d cells, %d taps and fill, die %.2f by %.2f um" \
    $logic $others \
    [expr {[$die dx] / double($micron)}] [expr {[$die dy] / double($micron)}]]
