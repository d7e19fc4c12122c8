library ("zipdelaygen__case") {
    time_unit : "1ns";
    cell ("zdg_dfc2_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("100, 3500");
                    index_2("100, 3500");
                    values("43, 44", "46, 47");
                }
                fall_constraint ("constraint_2x2") {
                    index_1("100, 3500");
                    index_2("100, 3500");
                    values("266, 267", "269, 270");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("100, 3500");
                    index_2("100, 3500");
                    values("-39, -38", "-36, -35");
                }
                fall_constraint ("constraint_2x2") {
                    index_1("100, 3500");
                    index_2("100, 3500");
                    values("-243, -242", "-240, -239");
                }
            }
        }
    }
}
