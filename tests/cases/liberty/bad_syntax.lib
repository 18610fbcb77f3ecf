library ("cw_bad_syntax") {
    time_unit : "1ns";
    cell ("x") {
        area : 1;
    
}
