library ("x") {
    cell ("zdg_inv_1") {
        area : 5.474;
