# ----------------------------------------------------------------------------
# chain_path.tcl : OpenSTA arrivals at a chain's last output, per input edge
# ----------------------------------------------------------------------------

# The path_ variables are set by the prelude that cumdelay paths writes, with the
# input transition in library units. path_pocv is 1 for OpenSTA's POCV normal mode
# at quantile path_quantile, and 0 for the nominal tables alone.

# POCV is switched on before the library is read. OpenSTA 3.1 aborts in
# report_checks when the mode is switched after timing has been updated.
if {$path_pocv} {
    sta::set_pocv_mode normal
}

# Design: the chain's cells, its input on one port and its last stage output on another;
# the last stage is loaded by the chain's extra stage inside the netlist, so the port
# carries no load of its own
read_liberty $path_library
read_verilog $path_netlist
link_design  $path_top

# Constraints
create_clock -name clk -period 1e9
set_input_delay      0 -clock clk [get_ports $path_input]
set_output_delay     0 -clock clk [get_ports $path_output]
set_input_transition $path_transition [get_ports $path_input]
set_load             0 [get_ports $path_output]

if {$path_pocv} {
    sta::set_pocv_quantile $path_quantile
}

# Arrivals per input edge. With the nominal tables alone the early and late arrivals are
# the same path's; in POCV mode they are its mean minus and plus the quantile times the
# root-sum-of-squares of the stage sigmas.
foreach edge {rise fall} {
    foreach {delay sense} {max late min early} {
        set from [get_ports $path_input]
        set to   [get_ports $path_output]
        report_checks -path_delay $delay -${edge}_from $from -to $to -fields {slew cap} -digits 6
        set ends [find_timing_paths -path_delay $delay -${edge}_from $from -to $to]
        if {[llength $ends] != 1} {
            puts "Error: [llength $ends] paths from $path_input $edge to $path_output at $delay"
            continue
        }
        puts [format "path %s %s %.10e" $edge $sense [[lindex $ends 0] data_arrival_time]]
    }
}
