library (extra) {
    time_unit : "1ns";
    cell ("one") {
        area : 1.0;
        }
    }
    cell ("two") {
        area : 2.0;
    }
}
