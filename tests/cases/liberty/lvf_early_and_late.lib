/* Hand-written LVF library, one sigma table for both early and late */
library ("lvf_early_and_late") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1000, 100000");
        index_2 ("0.0005, 0.016");
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.0045; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") { values ("36810, 264200", "96410, 325900"); }
                cell_fall ("del_1_2_2") { values ("4702, 29880", "47950, 92240"); }
                rise_transition ("del_1_2_2") { values ("35310, 354100", "35870, 354100"); }
                fall_transition ("del_1_2_2") { values ("4102, 41190", "26110, 44380"); }
                ocv_sigma_cell_rise ("del_1_2_2") { sigma_type : "early_and_late"; values ("9615, 71760", "10310, 74480"); }
                /* no sigma_type: the default is early_and_late */
                ocv_sigma_cell_fall ("del_1_2_2") { values ("1197, 7373", "11950, 23270"); }
            }
        }
    }
}
