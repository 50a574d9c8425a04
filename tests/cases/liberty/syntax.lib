/* Hand-written Liberty for the reader tests */
library (syntax_check) {
    technology ("cmos");
    time_unit : "1ns";
    delay_model : table_lookup;   /* bare word value */
    revision : -1.5e-3 ;
    /* a comment
       over two lines */
    capacitive_load_unit (1, ff);
    note : "one string \
continued";
    define (probe, cell, string);
    cell ("demo_cell") {
        area : 2.5;
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (scalar) {
                    index_1 ("0.1, 0.2");
                    values ("1.0, 2.0", \
                            "3.0, 4.0");
                }
            }
        }
    }
}
