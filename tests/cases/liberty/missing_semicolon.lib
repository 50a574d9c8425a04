library (no_semicolon) {
    time_unit : "1ns";
    cell ("one") {
        area : 1.0
        cell_footprint : "one";
    }
}
