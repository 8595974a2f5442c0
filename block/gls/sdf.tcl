# SDF and the worst setup path of the routed block at the typical corner
# OpenSTA leaves out preset and clear arcs unless told, and would write RN to Q as zero.
set sta_preset_clear_arcs_enabled 1

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design dds_front

# The SDC's port budgets take the mean arrival of the built tree.
set ::clock_tree_built 1
read_spef $::env(SPEF)
read_sdc $::env(SDC)

# The gate-level simulation has no derates, so neither has the path it is held to.
unset_timing_derate

write_sdf -include_typ -digits 4 $::env(SDF)

# WORST REGISTER-TO-REGISTER PATH OF CLK
report_checks -path_delay max -path_group clk -group_path_count 1 -fields {slew cap input_pins net fanout} \
    -format full_clock_expanded -digits 4 > $::env(REPORT).txt
report_checks -path_delay max -path_group clk -group_path_count 1 -fields {slew cap input_pins net fanout} \
    -format json -digits 4 > $::env(REPORT).json
