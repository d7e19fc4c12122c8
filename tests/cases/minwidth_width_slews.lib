library ("zipdelaygen__case") {
    time_unit : "1ns";
    cell ("zdg_dfc2_1") {
        pin ("CLK") {
            direction : "input";
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_2") {
                    index_1("10, 300");
                    values("400, 700");
                }
                fall_constraint ("width_2") {
                    index_1("10, 200");
                    values("900, 1300");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("10, 300");
                    index_2("10, 300");
                    values("100, 150", "200, 250");
                }
                fall_constraint ("constraint_2x2") {
                    index_1("10, 300");
                    index_2("10, 300");
                    values("500, 550", "600, 650");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("10, 300");
                    index_2("10, 300");
                    values("-20, -30", "-40, -50");
                }
                fall_constraint ("constraint_2x2") {
                    index_1("10, 300");
                    index_2("10, 300");
                    values("60, 70", "80, 90");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "(IQ)";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    index_1("10, 100, 300");
                    index_2("1, 4, 16");
                    values("1000, 1100, 1200", "1050, 1150, 1250", "1300, 1400, 1500");
                }
                cell_fall ("delay_3x3") {
                    index_1("10, 100, 300");
                    index_2("1, 4, 16");
                    values("800, 850, 900", "820, 870, 920", "950, 1000, 1050");
                }
            }
        }
    }
}
