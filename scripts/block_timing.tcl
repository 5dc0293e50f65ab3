# ------------------------------------------------------------------
# block_timing.tcl   slack and area of the routed frame block
# ------------------------------------------------------------------
# Run by OpenROAD through the flow's `make run`, so that CORNERS and
# each corner's Liberty list are the flow's own.

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# An unconstrained block reports a slack of about 1e30.
proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts "figure $name none"
        return
    }
    puts [format "figure %s %.4f" $name $value]
}

# ---------------------------------------------------------------- slack
foreach corner $::env(CORNERS) {
    figure "$corner setup" [sta::worst_slack -max -corner $corner]
    figure "$corner hold"  [sta::worst_slack -min -corner $corner]
}

# The ports' delays are fixed in ns, so period less slack means a clock
# period only on paths between registers.
set period [get_property [get_clocks clk] period]
set paths [find_timing_paths -from [all_registers] -to [all_registers] \
               -path_delay max -corner slow -group_path_count 1]
if {[llength $paths] == 1} {
    figure "slow period" [expr {$period - [get_property [lindex $paths 0] slack]}]
} else {
    puts "figure slow period none"
}

# ---------------------------------------------------------------- area
set block [ord::get_db_block]
set core  [$block getCoreArea]
set scale [$block getDbUnitsPerMicron]
figure "core area" [expr {double([$core dx]) * [$core dy] / $scale / $scale}]
