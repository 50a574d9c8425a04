library (unbalanced) {
    time_unit : "1ns";
    cell ("open_cell") {
        area : 1.0;
        pin (A) {
            direction : input;
        }
    cell ("next_cell") {
        area : 2.0;
    }
}
