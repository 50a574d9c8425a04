# ----------------------------------------------------------------------------
# lvf_check.tcl : OpenSTA early and late arrivals of one arc
# ----------------------------------------------------------------------------

# The lvf_ variables are set by the prelude that cumdelay lvf writes, with the
# transition and load in library units.

# POCV is switched on before the library is read. OpenSTA 3.1 aborts in
# report_checks when the mode is switched after timing has been updated.
sta::set_pocv_mode normal

# Design
read_liberty $lvf_library
read_verilog $lvf_netlist
link_design  $lvf_top

# Constraints
create_clock -name clk -period 1e9
set_input_delay      0 -clock clk [get_ports $lvf_pin]
set_output_delay     0 -clock clk [get_ports $lvf_output]
set_input_transition $lvf_transition [get_ports $lvf_pin]
set_load             $lvf_load       [get_ports $lvf_output]

# The side pins are held so that a pin with conditioned timing groups takes
# the group whose when holds. Without them the max path takes the slowest
# group of the pin and the min path the fastest.
foreach {side value} $lvf_side {
    set_case_analysis $value [get_ports $side]
}

sta::set_pocv_quantile $lvf_quantile

# Arrivals per output edge
# The machine line takes the arrival of the path end that report_checks prints,
# in seconds, so that it holds every digit OpenSTA keeps.
foreach edge {rise fall} {
    foreach {delay sense} {max late min early} {
        set from [get_ports $lvf_pin]
        set to   [get_ports $lvf_output]
        report_checks -path_delay $delay -from $from -${edge}_to $to -fields {slew cap} -digits 6
        set ends [find_timing_paths -path_delay $delay -from $from -${edge}_to $to]
        if {[llength $ends] != 1} {
            puts "Error: [llength $ends] paths from $lvf_pin to $lvf_output $edge at $delay"
            continue
        }
        puts [format "lvf %s %s %.10e" $edge $sense [[lindex $ends 0] data_arrival_time]]
    }
}
