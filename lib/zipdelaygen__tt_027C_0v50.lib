/* written by char/char.tcl from ngspice runs */
library ("zipdelaygen__tt_027C_0v50") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1nA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, "ff");
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 1500;
    default_operating_conditions : "tt_027C_0v50";
    nom_process : 1;
    nom_temperature : 27;
    nom_voltage : 0.5;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    operating_conditions ("tt_027C_0v50") {
        process : 1;
        temperature : 27;
        voltage : 0.5;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 0.5);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 0.5);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("zdg_inv_1") {
        area : 5.474;
        cell_footprint : "zdg_inv";
        leakage_power () {
            value : 0.0833899;
            when : "!A";
        }
        leakage_power () {
            value : 0.198628;
            when : "A";
        }
        cell_leakage_power : 0.141009;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 2.82161;
            rise_capacitance : 2.8216;
            fall_capacitance : 2.82162;
            max_transition : 1500;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 32;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("75.6293, 89.3778, 116.602, 170.672, 278.453, 493.6, 924.387", \
                        "77.0303, 90.9452, 118.405, 172.74, 280.736, 496.083, 926.377", \
                        "82.6923, 96.7043, 124.373, 179.037, 287.412, 503.182, 933.915", \
                        "103.472, 117.437, 145.09, 199.863, 308.556, 524.789, 956.01", \
                        "166.083, 179.939, 207.459, 262.104, 370.746, 587.151, 1018.8", \
                        "358.961, 380.234, 413.524, 467.937, 576.277, 792.486, 1224.15", \
                        "728.571, 786.473, 878.276, 1009.29, 1177.86, 1400.87, 1831.96");
                }
                rise_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("71.2943, 88.8834, 124.061, 194.417, 335.127, 616.546, 1179.38", \
                        "71.294, 88.8832, 124.061, 194.417, 335.127, 616.546, 1179.39", \
                        "71.2933, 88.8827, 124.061, 194.416, 335.127, 616.546, 1179.38", \
                        "71.291, 88.8808, 124.059, 194.416, 335.126, 616.546, 1179.38", \
                        "71.3684, 88.8758, 124.056, 194.413, 335.125, 616.545, 1179.38", \
                        "133.181, 138.398, 155.507, 205.875, 335.12, 616.543, 1179.38", \
                        "372.178, 386.911, 408.051, 434.134, 475.416, 658.206, 1179.38");
                }
                cell_fall ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("8.07606, 9.27411, 11.6574, 16.4046, 25.8764, 44.7999, 82.5991", \
                        "10.8309, 12.0357, 14.4266, 19.1812, 28.6601, 47.5922, 85.4347", \
                        "19.1119, 20.3293, 22.7375, 27.5096, 37.0028, 55.9462, 93.802", \
                        "44.636, 45.9812, 48.4093, 53.209, 62.7308, 81.6962, 119.569", \
                        "105.981, 109.944, 116.115, 124.752, 135.806, 154.796, 192.697", \
                        "255.187, 267.572, 286.769, 313.44, 346.897, 385.712, 429.572", \
                        "558.09, 594.151, 650.316, 728.565, 826.618, 939.838, 1063.89");
                }
                fall_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("6.42419, 8.0058, 11.1691, 17.4956, 30.1487, 55.4551, 106.068", \
                        "6.42403, 8.00587, 11.1691, 17.4957, 30.1487, 55.4551, 106.068", \
                        "6.42338, 8.00505, 11.1689, 17.4958, 30.1489, 55.4552, 106.068", \
                        "8.45368, 9.45413, 11.8624, 17.5571, 30.1487, 55.4554, 106.068", \
                        "24.6723, 25.5438, 26.808, 28.494, 35.0861, 55.9806, 106.068", \
                        "80.0092, 82.0461, 84.9268, 88.4781, 92.3755, 96.5087, 121.275", \
                        "241.284, 247.272, 255.245, 264.303, 273.448, 282.302, 291.071");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("0.647002, 0.647892, 0.648541, 0.649384, 0.650056, 0.647489, 0.653391", \
                        "0.641521, 0.643326, 0.64546, 0.647383, 0.648585, 0.649333, 0.64999", \
                        "0.632663, 0.635117, 0.638462, 0.64221, 0.645467, 0.64752, 0.648086", \
                        "0.623063, 0.625412, 0.628866, 0.63334, 0.638306, 0.642834, 0.645976", \
                        "0.615028, 0.617088, 0.620182, 0.624315, 0.629202, 0.6347, 0.639947", \
                        "0.609824, 0.611153, 0.613313, 0.616461, 0.620538, 0.625396, 0.630802", \
                        "0.616016, 0.615841, 0.61581, 0.616278, 0.61763, 0.620143, 0.623674");
                }
                fall_power ("energy_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("-0.151101, -0.150881, -0.150622, -0.150395, -0.15027, -0.150183, -0.150183", \
                        "-0.153194, -0.152517, -0.151779, -0.151115, -0.150668, -0.150376, -0.150242", \
                        "-0.158583, -0.156981, -0.15502, -0.153185, -0.151836, -0.151007, -0.150554", \
                        "-0.169453, -0.166603, -0.162769, -0.15867, -0.155235, -0.152914, -0.151565", \
                        "-0.182519, -0.179547, -0.174995, -0.169024, -0.162783, -0.157654, -0.154192", \
                        "-0.191727, -0.189896, -0.186781, -0.181972, -0.175403, -0.167943, -0.161238", \
                        "-0.187562, -0.187551, -0.187173, -0.185919, -0.183122, -0.178315, -0.171699");
                }
            }
        }
    }

    cell ("zdg_tap_1") {
        area : 1.0948;
        cell_footprint : "zdg_tap";
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("zdg_fill_1") {
        area : 1.0948;
        cell_footprint : "zdg_fill";
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
}
