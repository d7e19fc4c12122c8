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
    type ("bus_0_0") {
        base_type : "array";
        data_type : "bit";
        bit_width : 1;
        bit_from : 0;
        bit_to : 0;
        downto : false;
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

    cell ("zdg_clkinv_1") {
        area : 14.2324;
        cell_footprint : "zdg_clkinv";
        leakage_power () {
            value : 0.116852;
            when : "!A&!CLK";
        }
        leakage_power () {
            value : 0.276643;
            when : "!A&CLK";
        }
        leakage_power () {
            value : 0.155631;
            when : "A&!CLK";
        }
        leakage_power () {
            value : 0.38521;
            when : "A&CLK";
        }
        cell_leakage_power : 0.233584;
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
            capacitance : 2.65133;
            rise_capacitance : 2.62604;
            fall_capacitance : 2.67662;
            max_transition : 1500;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 3.86493;
            rise_capacitance : 3.90252;
            fall_capacitance : 3.82734;
            max_transition : 1500;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            three_state : "(!CLK)";
            capacitance : 1.83306;
            rise_capacitance : 1.83287;
            fall_capacitance : 1.83324;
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
                    values("251.863, 276.188, 324.521, 420.534, 611.679, 992.055, 1751.56", \
                        "253.631, 278.013, 326.44, 422.58, 613.825, 994.285, 1753.25", \
                        "259.775, 284.257, 332.843, 429.197, 620.693, 1001.46, 1760.76", \
                        "280.623, 305.168, 353.886, 450.475, 642.311, 1023.43, 1783.11", \
                        "342.999, 367.549, 416.29, 512.931, 704.884, 1086.31, 1846.42", \
                        "547.519, 572.046, 620.778, 717.4, 909.291, 1290.82, 2051.17", \
                        "1087.47, 1120.46, 1180.18, 1283.45, 1476.37, 1858.57, 2619.29");
                }
                rise_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("158.142, 188.634, 249.36, 370.201, 610.761, 1090.21, 2046.98", \
                        "158.143, 188.634, 249.36, 370.201, 610.762, 1090.21, 2046.98", \
                        "158.145, 188.635, 249.361, 370.202, 610.762, 1090.21, 2046.98", \
                        "158.148, 188.634, 249.362, 370.203, 610.763, 1090.21, 2046.98", \
                        "158.149, 188.631, 249.354, 370.207, 610.765, 1090.21, 2046.98", \
                        "158.165, 188.624, 249.339, 370.201, 610.773, 1090.22, 2046.99", \
                        "230.649, 256.176, 303.328, 402.365, 619.185, 1090.23, 2047");
                }
                cell_fall ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("22.2955, 25.2187, 30.957, 42.1774, 64.1259, 107.24, 192.407", \
                        "25.0763, 28.0006, 33.7373, 44.9522, 66.8913, 110.001, 195.206", \
                        "33.3891, 36.3156, 42.0542, 53.2677, 75.2011, 118.306, 203.518", \
                        "58.7084, 61.6306, 67.3679, 78.5848, 100.526, 143.641, 228.862", \
                        "128.368, 131.529, 137.226, 148.304, 170.144, 213.237, 298.485", \
                        "317.668, 325.422, 338.757, 359.981, 391.333, 436.917, 522.231", \
                        "736.561, 757.444, 793.4, 850.039, 930.89, 1036.83, 1169.58");
                }
                fall_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("17.8141, 21.2818, 28.1579, 41.7744, 68.7709, 122.472, 229.611", \
                        "17.7759, 21.2403, 28.1135, 41.7323, 68.7411, 122.46, 229.609", \
                        "17.7458, 21.2081, 28.078, 41.6958, 68.7125, 122.447, 229.607", \
                        "17.6892, 21.1622, 28.0449, 41.6744, 68.7005, 122.443, 229.606", \
                        "21.1022, 23.7732, 29.4826, 41.8502, 68.5168, 122.4, 229.604", \
                        "53.7079, 57.86, 64.7217, 75.2544, 91.401, 130.885, 229.621", \
                        "155.681, 165.938, 182.157, 204.637, 232.342, 265.997, 316.092");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("0.909725, 0.912621, 0.916617, 0.922148, 0.929347, 0.933273, 0.947597", \
                        "0.907957, 0.910962, 0.915373, 0.921035, 0.927783, 0.9348, 0.942393", \
                        "0.904825, 0.908101, 0.912912, 0.919158, 0.926562, 0.934029, 0.941182", \
                        "0.900391, 0.903762, 0.908858, 0.915659, 0.923898, 0.932349, 0.940498", \
                        "0.896465, 0.89969, 0.904666, 0.911482, 0.919926, 0.929098, 0.938301", \
                        "0.894051, 0.896811, 0.901277, 0.907509, 0.915552, 0.924704, 0.934437", \
                        "0.896879, 0.898639, 0.901695, 0.906472, 0.91311, 0.921027, 0.929965");
                }
                fall_power ("energy_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("-0.0612125, -0.0539302, -0.0425757, -0.0270335, -0.00838508, 0.0116145, 0.0314799", \
                        "-0.0617961, -0.0545754, -0.0433075, -0.0278864, -0.00936587, 0.0105232, 0.0303397", \
                        "-0.0631085, -0.0559658, -0.0448384, -0.0295577, -0.0111873, 0.00860077, 0.0283469", \
                        "-0.0644855, -0.0576153, -0.0468061, -0.0317797, -0.0135483, 0.00622906, 0.0259866", \
                        "-0.0600563, -0.0547176, -0.0457793, -0.0324038, -0.0151343, 0.00440459, 0.0242662", \
                        "-0.0410463, -0.0384575, -0.0337498, -0.0256435, -0.0132019, 0.00344586, 0.0225767", \
                        "-0.0113173, -0.0106871, -0.00919753, -0.00623778, -0.000687018, 0.00885184, 0.0229276");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("166.166, 190.451, 238.722, 334.672, 525.704, 906.046, 1665.41", \
                        "169.044, 193.318, 241.605, 337.609, 528.569, 908.822, 1668.12", \
                        "177.446, 201.718, 250.008, 346.009, 536.986, 917.466, 1676.61", \
                        "202.91, 227.184, 275.483, 371.491, 562.485, 943.004, 1702.28", \
                        "273.86, 298.15, 346.469, 442.497, 633.488, 1014.02, 1773.29", \
                        "470.445, 494.751, 543.072, 639.146, 830.201, 1210.77, 1970.1", \
                        "909.711, 934.106, 982.698, 1079.35, 1271.6, 1652.37, 2411.59");
                }
                rise_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("158.102, 188.618, 249.354, 370.201, 610.761, 1090.21, 2046.98", \
                        "158.101, 188.612, 249.352, 370.201, 610.761, 1090.21, 2046.98", \
                        "158.101, 188.613, 249.356, 370.201, 610.762, 1090.21, 2046.98", \
                        "158.096, 188.609, 249.357, 370.203, 610.763, 1090.21, 2046.98", \
                        "158.081, 188.597, 249.346, 370.207, 610.765, 1090.21, 2046.98", \
                        "157.117, 187.898, 249.289, 370.198, 610.774, 1090.22, 2046.99", \
                        "152.425, 182.708, 243.504, 365.214, 607.266, 1088.18, 2047");
                }
                cell_fall ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("13.1046, 15.2895, 19.7383, 30.052, 51.9128, 94.8795, 179.876", \
                        "15.6266, 17.8102, 22.2506, 32.5105, 54.3792, 97.3579, 182.377", \
                        "23.3603, 25.54, 29.9617, 40.0879, 61.9722, 104.971, 190.002", \
                        "47.3147, 49.4684, 53.8318, 63.526, 85.4203, 128.468, 213.512", \
                        "108.466, 112.718, 119.766, 130.727, 152.147, 195.222, 280.273", \
                        "257.722, 269.596, 288.79, 317.177, 358.893, 412.767, 496.999", \
                        "558.142, 592.279, 646.811, 726.092, 837.704, 969.198, 1118.54");
                }
                fall_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("12.7048, 15.9225, 23.3549, 38.1425, 67.0771, 121.828, 229.386", \
                        "12.6877, 15.8673, 23.2847, 38.0797, 67.0282, 121.83, 229.384", \
                        "12.6522, 15.7489, 23.1188, 37.9311, 66.9111, 121.835, 229.379", \
                        "13.779, 16.2332, 22.8041, 37.4702, 66.5303, 121.855, 229.365", \
                        "29.6907, 31.2154, 34.213, 43.7331, 67.6604, 121.907, 229.332", \
                        "85.8109, 88.7414, 93.6354, 104.073, 117.938, 147.033, 233.161", \
                        "251.324, 257.85, 268.825, 291.35, 313.523, 336, 365.687");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("172.111, 193.298, 239.843, 437.559, 861.965, 1702.06, 3376.61", \
                        "168.25, 190.125, 236.561, 432.544, 859.399, 1701.01, 3376.42", \
                        "160.461, 182.64, 228.093, 411.724, 843.946, 1689.84, 3368.05", \
                        "157.496, 178.372, 221.185, 364.507, 801.955, 1653.99, 3337.37", \
                        "179.991, 198.209, 236.08, 319.655, 722.419, 1573.43, 3259.23", \
                        "188.608, 230.514, 300.817, 401.17, 575.045, 1401.37, 3066.02", \
                        "-2.10486, 43.8386, 133.355, 306.159, 623.376, 1110.97, 2684.41");
                }
                cell_fall ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("649.216, 708.125, 818.17, 1021.21, 1408.69, 2176.1, 3722.12", \
                        "651.44, 710.644, 821.256, 1024.97, 1412.26, 2180.01, 3725.71", \
                        "658.421, 718.348, 830.328, 1036.03, 1425.29, 2192.98, 3736.59", \
                        "680.377, 741.421, 855.699, 1065.98, 1459.75, 2229.14, 3771.66", \
                        "739.296, 799.628, 913.712, 1127.48, 1529.85, 2307.64, 3852.64", \
                        "902.926, 956.929, 1062.48, 1268.62, 1671.68, 2461.59, 4021.05", \
                        "1285.93, 1329.99, 1420.16, 1605.33, 1983.8, 2753.05, 4303.64");
                }
                rise_transition ("scalar") {
                    values("0");
                }
                fall_transition ("scalar") {
                    values("0");
                }
            }
        }
    }

    cell ("zdg_dcdly_1") {
        area : 19.7064;
        cell_footprint : "zdg_dcdly";
        leakage_power () {
            value : 0.200328;
            when : "!A&!E[0]";
        }
        leakage_power () {
            value : 0.360033;
            when : "!A&E[0]";
        }
        leakage_power () {
            value : 0.366251;
            when : "A&!E[0]";
        }
        leakage_power () {
            value : 0.583837;
            when : "A&E[0]";
        }
        cell_leakage_power : 0.377612;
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
            capacitance : 5.71975;
            rise_capacitance : 5.68998;
            fall_capacitance : 5.74952;
            max_transition : 1500;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        bus ("E") {
            bus_type : "bus_0_0";
            direction : "input";
            pin ("E[0]") {
                direction : "input";
                capacitance : 3.76231;
                rise_capacitance : 3.76296;
                fall_capacitance : 3.76166;
                max_transition : 1500;
                related_power_pin : "VPWR";
                related_ground_pin : "VGND";
            }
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
                    values("155.043, 168.591, 195.629, 249.591, 357.36, 572.563, 1003.46", \
                        "156.854, 170.461, 197.6, 251.711, 359.627, 574.997, 1005.37", \
                        "162.784, 176.477, 203.765, 258.099, 366.297, 582.039, 1012.83", \
                        "183.212, 196.942, 224.316, 278.834, 387.36, 603.544, 1034.81", \
                        "245.179, 258.878, 286.206, 340.686, 449.254, 665.674, 1097.41", \
                        "450.834, 464.447, 491.647, 545.953, 654.327, 870.608, 1302.33", \
                        "972.017, 1001.2, 1052.99, 1137.76, 1262.89, 1478.52, 1909.8");
                }
                rise_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("170.559, 188.149, 223.329, 293.693, 434.428, 715.905, 1278.86", \
                        "170.543, 188.131, 223.308, 293.667, 434.392, 715.849, 1278.76", \
                        "170.531, 188.118, 223.291, 293.645, 434.361, 715.804, 1278.69", \
                        "170.522, 188.107, 223.28, 293.629, 434.339, 715.771, 1278.64", \
                        "170.503, 188.092, 223.267, 293.617, 434.324, 715.749, 1278.61", \
                        "186.128, 199.93, 229.506, 294.297, 434.307, 715.73, 1278.58", \
                        "425.079, 430.496, 439.659, 457.341, 526.897, 739.515, 1278.55");
                }
                cell_fall ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("15.1442, 16.3337, 18.7101, 23.4567, 32.9373, 51.8777, 89.6962", \
                        "17.9094, 19.101, 21.4808, 26.2322, 35.7192, 54.6686, 92.5307", \
                        "26.2152, 27.4113, 29.7983, 34.5598, 44.0582, 63.019, 100.895", \
                        "51.8821, 53.086, 55.4851, 60.2629, 69.781, 88.761, 126.654", \
                        "122.656, 124.541, 127.877, 133.32, 142.847, 161.848, 199.764", \
                        "306.791, 312.607, 322.868, 339.531, 363.897, 395.886, 436.614", \
                        "708.373, 725.482, 755.654, 804.587, 875.94, 969.163, 1080.32");
                }
                fall_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("15.197, 16.7846, 19.9589, 26.3045, 38.9857, 64.3224, 114.955", \
                        "15.2002, 16.7879, 19.9624, 26.3081, 38.9891, 64.3247, 114.956", \
                        "15.2054, 16.7934, 19.9682, 26.3143, 38.9949, 64.3287, 114.958", \
                        "15.3192, 16.8356, 19.9701, 26.3169, 38.998, 64.3313, 114.959", \
                        "27.1318, 27.5631, 28.7707, 32.1934, 41.41, 64.3883, 114.957", \
                        "85.4697, 86.3316, 87.789, 90.0089, 92.9809, 98.1143, 127.242", \
                        "257.397, 259.492, 262.974, 268.122, 274.785, 282.503, 290.921");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!E[0]";
                cell_rise ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("155.043, 168.591, 195.629, 249.591, 357.36, 572.563, 1003.46", \
                        "156.854, 170.461, 197.6, 251.711, 359.627, 574.997, 1005.37", \
                        "162.784, 176.477, 203.765, 258.099, 366.297, 582.039, 1012.83", \
                        "183.212, 196.942, 224.316, 278.834, 387.36, 603.544, 1034.81", \
                        "245.179, 258.878, 286.206, 340.686, 449.254, 665.674, 1097.41", \
                        "450.834, 464.447, 491.647, 545.953, 654.327, 870.608, 1302.33", \
                        "972.017, 1001.2, 1052.99, 1137.76, 1262.89, 1478.52, 1909.8");
                }
                rise_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("170.559, 188.149, 223.329, 293.693, 434.428, 715.905, 1278.86", \
                        "170.543, 188.131, 223.308, 293.667, 434.392, 715.849, 1278.76", \
                        "170.531, 188.118, 223.291, 293.645, 434.361, 715.804, 1278.69", \
                        "170.522, 188.107, 223.28, 293.629, 434.339, 715.771, 1278.64", \
                        "170.503, 188.092, 223.267, 293.617, 434.324, 715.749, 1278.61", \
                        "186.128, 199.93, 229.506, 294.297, 434.307, 715.73, 1278.58", \
                        "425.079, 430.496, 439.659, 457.341, 526.897, 739.515, 1278.55");
                }
                cell_fall ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("15.1442, 16.3337, 18.7101, 23.4567, 32.9373, 51.8777, 89.6962", \
                        "17.9094, 19.101, 21.4808, 26.2322, 35.7192, 54.6686, 92.5307", \
                        "26.2152, 27.4113, 29.7983, 34.5598, 44.0582, 63.019, 100.895", \
                        "51.8821, 53.086, 55.4851, 60.2629, 69.781, 88.761, 126.654", \
                        "122.656, 124.541, 127.877, 133.32, 142.847, 161.848, 199.764", \
                        "306.791, 312.607, 322.868, 339.531, 363.897, 395.886, 436.614", \
                        "708.373, 725.482, 755.654, 804.587, 875.94, 969.163, 1080.32");
                }
                fall_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("15.197, 16.7846, 19.9589, 26.3045, 38.9857, 64.3224, 114.955", \
                        "15.2002, 16.7879, 19.9624, 26.3081, 38.9891, 64.3247, 114.956", \
                        "15.2054, 16.7934, 19.9682, 26.3143, 38.9949, 64.3287, 114.958", \
                        "15.3192, 16.8356, 19.9701, 26.3169, 38.998, 64.3313, 114.959", \
                        "27.1318, 27.5631, 28.7707, 32.1934, 41.41, 64.3883, 114.957", \
                        "85.4697, 86.3316, 87.789, 90.0089, 92.9809, 98.1143, 127.242", \
                        "257.397, 259.492, 262.974, 268.122, 274.785, 282.503, 290.921");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!E[0]";
                rise_power ("energy_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("1.44518, 1.44552, 1.44563, 1.44661, 1.44849, 1.44405, 1.45995", \
                        "1.4419, 1.44241, 1.44341, 1.44464, 1.44602, 1.44784, 1.45074", \
                        "1.43453, 1.43558, 1.43726, 1.43973, 1.44248, 1.44504, 1.44699", \
                        "1.42338, 1.42463, 1.4268, 1.43013, 1.43445, 1.43931, 1.44371", \
                        "1.41267, 1.41384, 1.41574, 1.41916, 1.4237, 1.42959, 1.43614", \
                        "1.40345, 1.40432, 1.40599, 1.40866, 1.41258, 1.41786, 1.42466", \
                        "1.403, 1.40329, 1.40387, 1.40501, 1.4071, 1.4105, 1.41525");
                }
                fall_power ("energy_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("-0.214761, -0.213213, -0.212063, -0.211586, -0.211411, -0.211088, -0.210747", \
                        "-0.215956, -0.214338, -0.213037, -0.212429, -0.212056, -0.211685, -0.211271", \
                        "-0.219362, -0.217429, -0.215797, -0.214619, -0.213718, -0.21293, -0.212334", \
                        "-0.227207, -0.225051, -0.222646, -0.220301, -0.218098, -0.216097, -0.214639", \
                        "-0.239984, -0.238121, -0.23535, -0.231548, -0.227026, -0.222462, -0.219054", \
                        "-0.25545, -0.254142, -0.251768, -0.247798, -0.24204, -0.235082, -0.228329", \
                        "-0.261128, -0.260656, -0.259668, -0.257787, -0.254404, -0.248957, -0.241611");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "E[0]";
                cell_rise ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("149.387, 158.154, 175.595, 210.311, 279.477, 417.23, 692.638", \
                        "151.016, 159.841, 177.387, 212.267, 281.608, 419.543, 694.464", \
                        "156.781, 165.673, 183.34, 218.423, 288.065, 426.437, 701.84", \
                        "177.305, 186.209, 203.908, 239.08, 308.941, 447.705, 723.645", \
                        "239.506, 248.391, 266.05, 301.166, 371.018, 509.832, 786.087", \
                        "444.902, 453.755, 471.343, 506.356, 576.042, 714.698, 990.879", \
                        "940.471, 960, 995.881, 1058.16, 1158.19, 1307.87, 1584.24");
                }
                rise_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("118.603, 128.858, 149.771, 192.825, 281.028, 458.591, 813.392", \
                        "118.852, 129.055, 149.89, 192.863, 281.031, 458.59, 813.392", \
                        "119.347, 129.463, 150.15, 192.954, 281.04, 458.59, 813.392", \
                        "120.046, 130.067, 150.571, 193.119, 281.056, 458.59, 813.391", \
                        "120.73, 130.675, 151.019, 193.315, 281.081, 458.589, 813.393", \
                        "130.372, 138.176, 155.394, 194.455, 281.197, 458.578, 813.394", \
                        "303.019, 308.747, 320.584, 344.213, 388.994, 509.937, 819.01");
                }
                cell_fall ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("13.1971, 14.0626, 15.7814, 19.1852, 25.9192, 39.2449, 65.6316", \
                        "15.973, 16.841, 18.5634, 21.972, 28.7099, 42.0377, 68.46", \
                        "24.304, 25.1729, 26.8973, 30.3106, 37.0532, 50.3846, 76.8129", \
                        "49.9748, 50.8349, 52.547, 55.9457, 62.6783, 76.0083, 102.445", \
                        "118.397, 119.92, 122.692, 127.413, 134.801, 148.083, 174.496", \
                        "292.81, 297.241, 305.28, 318.889, 339.893, 369.212, 406.722", \
                        "667.74, 680.297, 703.145, 741.904, 801.674, 884.457, 988.506");
                }
                fall_transition ("delay_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("11.0875, 12.181, 14.3641, 18.7171, 27.3874, 44.6512, 79.0694", \
                        "11.0753, 12.1662, 14.3449, 18.692, 27.3579, 44.6238, 79.0517", \
                        "11.0437, 12.1351, 14.3142, 18.6613, 27.3257, 44.5943, 79.0324", \
                        "11.0388, 12.0808, 14.2132, 18.5716, 27.2623, 44.5575, 79.0162", \
                        "21.184, 21.8863, 23.1171, 25.3761, 31.1066, 45.4213, 78.9398", \
                        "63.6542, 65.4279, 68.4919, 73.2908, 79.9611, 88.2823, 102.659", \
                        "190.632, 195.369, 203.472, 215.861, 232.204, 250.852, 270.616");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "E[0]";
                rise_power ("energy_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("1.81135, 1.81414, 1.81785, 1.82357, 1.83094, 1.83228, 1.85314", \
                        "1.80497, 1.80817, 1.81309, 1.81961, 1.82704, 1.83517, 1.84383", \
                        "1.79257, 1.79634, 1.80225, 1.81046, 1.82039, 1.83081, 1.83952", \
                        "1.77641, 1.78023, 1.7864, 1.79537, 1.80704, 1.82066, 1.83372", \
                        "1.76225, 1.76584, 1.77159, 1.78026, 1.79177, 1.80589, 1.8213", \
                        "1.75159, 1.75461, 1.75961, 1.76724, 1.77767, 1.79063, 1.80544", \
                        "1.75692, 1.75849, 1.7613, 1.76591, 1.77286, 1.78243, 1.79429");
                }
                fall_power ("energy_7x7") {
                    index_1("2, 6, 18, 55, 160, 500, 1500");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("-0.194794, -0.187631, -0.176375, -0.160901, -0.142242, -0.121996, -0.101782", \
                        "-0.196495, -0.189336, -0.178024, -0.162468, -0.143639, -0.123387, -0.103146", \
                        "-0.201058, -0.193809, -0.18235, -0.166379, -0.147068, -0.126353, -0.105777", \
                        "-0.210421, -0.203315, -0.191765, -0.175195, -0.154616, -0.132217, -0.110264", \
                        "-0.21975, -0.213925, -0.203943, -0.188365, -0.167187, -0.142559, -0.117696", \
                        "-0.215688, -0.212669, -0.207014, -0.197022, -0.181026, -0.158621, -0.131926", \
                        "-0.188827, -0.18809, -0.186422, -0.182966, -0.176154, -0.163989, -0.145021");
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
