# carry delay of one adder bit, CI to CO, at one input slew and output load
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)
set_input_transition $env(SLEW_NS) [all_inputs]
set_load $env(LOAD_PF) [all_outputs]

foreach edge {rise fall} {
    set paths [find_timing_paths -from [get_ports ci] -${edge}_to [get_ports co] -unconstrained \
                   -path_delay max]
    if {[llength $paths] != 1} {
        puts stderr "adder_carry: no $edge path from ci to co in $env(TOP)"
        exit 1
    }
    set path [lindex $paths 0]
    puts [format "%s co_%s_ns %.4f" $env(TOP) $edge [get_property [lindex [get_property $path points] end] arrival]]
}
report_checks -from [get_ports ci] -to [get_ports co] -unconstrained -path_delay max -fields {slew cap} -digits 4
