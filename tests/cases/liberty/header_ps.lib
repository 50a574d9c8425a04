/* Hand-written header in ps, fF and pW for unit conversion tests */
library ("header_ps") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s<%d>";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, "ff");
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1200.0);
    voltage_map ("VPWR", 1200.0);
    in_place_swap_mode : "no_swapping";
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_upper_threshold_pct_rise : 70.0;

    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
