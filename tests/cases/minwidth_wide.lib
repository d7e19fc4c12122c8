library ("zipdelaygen__case") {
    time_unit : "1ns";
    cell ("zdg_dfc2_1") {
        pin ("CLK") {
            direction : "input";
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_1") {
                    index_1("55");
                    values("1000");
                }
                fall_constraint ("width_1") {
                    index_1("55");
                    values("2000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_1x1") {
                    index_1("55");
                    index_2("55");
                    values("1200");
                }
                fall_constraint ("constraint_1x1") {
                    index_1("55");
                    index_2("55");
                    values("1200");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_1x1") {
                    index_1("55");
                    index_2("55");
                    values("1200");
                }
                fall_constraint ("constraint_1x1") {
                    index_1("55");
                    index_2("55");
                    values("1200");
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
                cell_rise ("delay_1x1") {
                    index_1("55");
                    index_2("4");
                    values("1160");
                }
                cell_fall ("delay_1x1") {
                    index_1("55");
                    index_2("4");
                    values("880");
                }
            }
        }
    }
}
