/* Hand-written LVF library, the nand2 B timing group without sigma */
library ("lvf_missing_group") {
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
                ocv_sigma_cell_rise ("del_1_2_2") { sigma_type : "early"; values ("6921, 50490", "7463, 52710"); }
                ocv_sigma_cell_rise ("del_1_2_2") { sigma_type : "late"; values ("12310, 93020", "13150, 96240"); }
                ocv_sigma_cell_fall ("del_1_2_2") { sigma_type : "early"; values ("866, 5347", "8740, 16830"); }
                ocv_sigma_cell_fall ("del_1_2_2") { sigma_type : "late"; values ("1527, 9398", "15160, 29710"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.0024; }
        pin ("B") { direction : "input"; capacitance : 0.0024; }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") { values ("52380, 371400", "121900, 448600"); }
                cell_fall ("del_1_2_2") { values ("9815, 61240", "71330, 142800"); }
                rise_transition ("del_1_2_2") { values ("49870, 501200", "52430, 501300"); }
                fall_transition ("del_1_2_2") { values ("8240, 82460", "39650, 88120"); }
                ocv_sigma_cell_rise ("del_1_2_2") { sigma_type : "early"; values ("9702, 70180", "10340, 73050"); }
                ocv_sigma_cell_rise ("del_1_2_2") { sigma_type : "late"; values ("17420, 130900", "18610, 135200"); }
                ocv_sigma_cell_fall ("del_1_2_2") { sigma_type : "early"; values ("1804, 11020", "12960, 25880"); }
                ocv_sigma_cell_fall ("del_1_2_2") { sigma_type : "late"; values ("3176, 19450", "22870, 45640"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") { values ("47620, 352100", "113500, 427300"); }
                cell_fall ("del_1_2_2") { values ("11240, 68910", "79080, 153600"); }
                rise_transition ("del_1_2_2") { values ("48110, 498700", "51020, 498800"); }
                fall_transition ("del_1_2_2") { values ("9160, 87930", "41270, 93410"); }
            }
        }
    }
}
