/* Hand-written LVF library cut short inside a sigma table */
library ("lvf_garbled") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1000, 100000");
        index_2 ("0.0005, 0.016");
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("A") { direction : "input"; capacitance : 0.0045; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") { values ("36810, 264200", "96410, 325900"); }
                ocv_sigma_cell_rise ("del_1_2_2") { sigma_type : "early"; values ("6921, 50490",
