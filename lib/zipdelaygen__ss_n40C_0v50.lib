/* written by char/char.tcl from ngspice runs */
library ("zipdelaygen__ss_n40C_0v50") {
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
    default_max_transition : 150000;
    default_operating_conditions : "ss_n40C_0v50";
    nom_process : 1;
    nom_temperature : -40;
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
    operating_conditions ("ss_n40C_0v50") {
        process : 1;
        temperature : -40;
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
            value : 3.30474e-05;
            when : "!A";
        }
        leakage_power () {
            value : 1.09143e-05;
            when : "A";
        }
        cell_leakage_power : 2.19809e-05;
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
            capacitance : 2.69161;
            rise_capacitance : 2.6896;
            fall_capacitance : 2.69362;
            max_transition : 150000;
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
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("8061.44, 9588.43, 12625, 18670.7, 30724.6, 54833.3, 103020", \
                        "8114.27, 9654.92, 12709, 18770.3, 30845.8, 54933, 103145", \
                        "8458.25, 10001.7, 13067.4, 19154.2, 31259, 55383.1, 103574", \
                        "10018.1, 11560.5, 14625.2, 20717.3, 32840.1, 56999.8, 105219", \
                        "15663.5, 17202.1, 20261.1, 26345.5, 38464.4, 62638, 110902", \
                        "37981.8, 39510.3, 42557.3, 48629.7, 60737, 84899.8, 133164", \
                        "99500.6, 103592, 110054, 119276, 131996, 156127, 204367");
                }
                rise_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("8240.47, 10229.8, 14208.3, 22165.3, 38079.4, 69907.5, 133564", \
                        "8240.47, 10229.8, 14208.3, 22165.3, 38079.4, 69907.5, 133564", \
                        "8240.43, 10229.7, 14208.3, 22165.3, 38079.4, 69907.5, 133564", \
                        "8240.32, 10229.6, 14208.2, 22165.3, 38079.4, 69907.5, 133564", \
                        "8239.94, 10229.3, 14208, 22165.2, 38079.3, 69907.4, 133564", \
                        "9588.92, 11076.1, 14468.9, 22164.6, 38079, 69907.2, 133564", \
                        "26584, 27536.8, 28984.3, 31622.4, 41703.8, 69985.2, 133563");
                }
                cell_fall ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("247.98, 280.647, 345.773, 475.695, 735.16, 1253.69, 2290.03", \
                        "395.205, 427.892, 493.047, 623.014, 882.55, 1401.25, 2438.2", \
                        "910.545, 943.296, 1008.51, 1138.56, 1398.09, 1916.91, 2954.27", \
                        "2687.42, 2747.04, 2841.21, 2979.67, 3239.34, 3758.34, 4795.65", \
                        "7778.93, 7987.14, 8312.71, 8769.39, 9346.66, 10018.7, 11056.1", \
                        "23462, 24261.8, 25503.8, 27230.1, 29388.5, 31872.3, 34578.5", \
                        "61035.3, 63761.2, 67970.4, 73782, 80997, 89243.6, 98167.4");
                }
                fall_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("183.65, 228.028, 316.785, 494.302, 849.339, 1559.41, 2979.56", \
                        "183.657, 228.033, 316.788, 494.305, 849.338, 1559.41, 2979.57", \
                        "184.239, 228.054, 316.803, 494.313, 849.343, 1559.42, 2979.57", \
                        "389.998, 407.561, 444.28, 557.081, 857.775, 1559.42, 2979.57", \
                        "1371.39, 1420.28, 1487.86, 1566.49, 1643.85, 1924.04, 3030.72", \
                        "5359.38, 5502.18, 5696.25, 5917, 6130.3, 6315.43, 6472.56", \
                        "18588.6, 18949, 19436.8, 19987.4, 20511.6, 20954.9, 21319.7");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("0.627093, 0.625878, 0.627112, 0.62685, 0.624022, 0.63021, 0.630422", \
                        "0.621478, 0.622652, 0.624122, 0.6252, 0.626412, 0.627025, 0.632622", \
                        "0.615503, 0.616652, 0.618752, 0.62128, 0.623662, 0.62531, 0.625822", \
                        "0.608938, 0.610337, 0.612516, 0.615465, 0.618876, 0.621875, 0.622772", \
                        "0.602367, 0.603731, 0.60573, 0.608329, 0.611575, 0.615214, 0.619221", \
                        "0.595888, 0.597163, 0.599037, 0.6015, 0.604447, 0.607755, 0.611317", \
                        "0.590756, 0.591841, 0.59349, 0.595759, 0.59849, 0.601579, 0.604905");
                }
                fall_power ("energy_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("-0.146185, -0.146164, -0.14615, -0.146147, -0.146162, -0.146191, -0.146348", \
                        "-0.146358, -0.146252, -0.146126, -0.146007, -0.146163, -0.146156, -0.14619", \
                        "-0.147522, -0.147159, -0.146767, -0.146427, -0.146191, -0.145996, -0.145981", \
                        "-0.15093, -0.150018, -0.148833, -0.147771, -0.146983, -0.14648, -0.14619", \
                        "-0.157425, -0.155914, -0.153816, -0.151456, -0.149354, -0.147845, -0.146936", \
                        "-0.165496, -0.164048, -0.161852, -0.158863, -0.155376, -0.152043, -0.149481", \
                        "-0.171548, -0.170362, -0.168537, -0.165967, -0.162705, -0.158886, -0.154889");
                }
            }
        }
    }

    cell ("zdg_clkinv_1") {
        area : 14.2324;
        cell_footprint : "zdg_clkinv";
        leakage_power () {
            value : 4.3339e-05;
            when : "!A&!CLK";
        }
        leakage_power () {
            value : 4.15664e-05;
            when : "!A&CLK";
        }
        leakage_power () {
            value : 3.79827e-05;
            when : "A&!CLK";
        }
        leakage_power () {
            value : 2.27635e-05;
            when : "A&CLK";
        }
        cell_leakage_power : 3.64129e-05;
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
            capacitance : 2.51269;
            rise_capacitance : 2.4788;
            fall_capacitance : 2.54658;
            max_transition : 150000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 3.66794;
            rise_capacitance : 3.7039;
            fall_capacitance : 3.63198;
            max_transition : 150000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            three_state : "(!CLK)";
            capacitance : 1.87621;
            rise_capacitance : 1.87612;
            fall_capacitance : 1.8763;
            max_capacitance : 32;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("28693.1, 31632.8, 37486.2, 49136.5, 72322.3, 118557, 210839", \
                        "28777.5, 31724.8, 37586.8, 49239.8, 72433.9, 118647, 210950", \
                        "29152.2, 32104.3, 37981.2, 49657.6, 72874.1, 119110, 211388", \
                        "30716.6, 33674.7, 39558.7, 51249, 74491.8, 120765, 213067", \
                        "36370.3, 39326.4, 45206.9, 56895.8, 80143.5, 126449, 218820", \
                        "58728.1, 61682.6, 67560.3, 79245.1, 102487, 148785, 241155", \
                        "128874, 131838, 137732, 149436, 172693, 218999, 311363");
                }
                rise_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("18902.8, 22605, 29984.4, 44685.9, 73984.7, 132426, 249107", \
                        "18902.8, 22605.1, 29984.4, 44685.9, 73984.7, 132426, 249107", \
                        "18902.9, 22605.1, 29984.4, 44686, 73984.7, 132426, 249107", \
                        "18903, 22605.2, 29984.5, 44686, 73984.7, 132426, 249107", \
                        "18903.2, 22605.4, 29984.7, 44686.1, 73984.8, 132426, 249107", \
                        "18904.1, 22606.1, 29985.3, 44686.6, 73985.1, 132426, 249107", \
                        "19600.1, 23079.3, 30157, 44690.8, 73986.2, 132427, 249108");
                }
                cell_fall ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("612.638, 695.042, 858.868, 1184, 1828.17, 3105.12, 5640.83", \
                        "762.846, 845.238, 1008.89, 1333.55, 1977.14, 3253.53, 5789.38", \
                        "1281.77, 1364.4, 1528.24, 1852.67, 2495.54, 3771, 6306.35", \
                        "3091.8, 3174.33, 3337.99, 3662.07, 4304.25, 5578.84, 8113.5", \
                        "8826.52, 8986.3, 9259.59, 9693.03, 10361, 11634.7, 14168.4", \
                        "27212.9, 27742.2, 28637, 30018.9, 31953.9, 34458, 37589.6", \
                        "73557.2, 75224.8, 78050.9, 82413.5, 88471.3, 96098.3, 105049");
                }
                fall_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("501.552, 604.457, 809.288, 1216.32, 2024.91, 3633.68, 6842.27", \
                        "499.945, 602.657, 807.248, 1214.13, 2022.85, 3632.11, 6841.39", \
                        "498.173, 600.501, 804.526, 1210.83, 2019.39, 3629.27, 6839.71", \
                        "502.866, 600.526, 802.17, 1208.22, 2016.71, 3627.01, 6838.33", \
                        "1061.13, 1146.57, 1289.82, 1536.64, 2146.34, 3624.27, 6835.19", \
                        "3577.69, 3822.23, 4204.38, 4730.79, 5384.84, 6206.11, 7965.91", \
                        "11587.5, 12351.4, 13523.1, 15064.8, 16777.5, 18466.9, 20204.3");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("0.844977, 0.845172, 0.849151, 0.852489, 0.853955, 0.866111, 0.871915", \
                        "0.842087, 0.844402, 0.847816, 0.852009, 0.857145, 0.862516, 0.874215", \
                        "0.840197, 0.842362, 0.846121, 0.850994, 0.856554, 0.862291, 0.868065", \
                        "0.837272, 0.839811, 0.84378, 0.848933, 0.855109, 0.861531, 0.867264", \
                        "0.834371, 0.83683, 0.840584, 0.845637, 0.851973, 0.859135, 0.866563", \
                        "0.832631, 0.834806, 0.838195, 0.842923, 0.848783, 0.85557, 0.863008", \
                        "0.833532, 0.835146, 0.83783, 0.841793, 0.847024, 0.853251, 0.860094");
                }
                fall_power ("energy_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("-0.109071, -0.104702, -0.0975731, -0.0873636, -0.0745167, -0.0601089, -0.0452673", \
                        "-0.108178, -0.103828, -0.0968266, -0.0867777, -0.0741193, -0.0600424, -0.0452072", \
                        "-0.107126, -0.10288, -0.0960417, -0.0862887, -0.0739183, -0.059851, -0.045284", \
                        "-0.10482, -0.100985, -0.0947284, -0.0856284, -0.0738905, -0.0603237, -0.0459036", \
                        "-0.0937515, -0.091278, -0.0870605, -0.080465, -0.0711771, -0.0594728, -0.0461222", \
                        "-0.069886, -0.0689055, -0.0671635, -0.0641866, -0.0594851, -0.0525248, -0.0430207", \
                        "-0.0454024, -0.0450189, -0.0443543, -0.0431969, -0.0413067, -0.0382439, -0.0334147");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("18745.5, 21679.8, 27529.3, 39182.9, 62370.2, 108617, 200935", \
                        "18916.8, 21854, 27704.7, 39343, 62523.1, 108760, 201019", \
                        "19473.9, 22405.5, 28252.1, 39894.2, 63080.9, 109299, 201551", \
                        "21273.9, 24208.9, 30056.6, 41700.5, 64892.5, 111128, 203387", \
                        "26940.1, 29879.4, 35733.3, 47385.4, 70575.1, 116818, 209120", \
                        "46086.7, 49030.2, 54889.5, 66546.6, 89750.1, 136004, 228313", \
                        "95146.2, 98125.2, 104054, 115856, 139307, 185562, 277870");
                }
                rise_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("18902.5, 22605, 29984.4, 44685.9, 73984.7, 132426, 249107", \
                        "18902.6, 22605, 29984.4, 44685.9, 73984.7, 132426, 249107", \
                        "18902.6, 22605, 29984.4, 44686, 73984.7, 132426, 249107", \
                        "18902.6, 22605.1, 29984.5, 44686, 73984.7, 132426, 249107", \
                        "18902.8, 22605.2, 29984.6, 44686.1, 73984.8, 132426, 249107", \
                        "18875.5, 22605.3, 29985.2, 44686.6, 73985.1, 132426, 249107", \
                        "18367.5, 22083.7, 29521.6, 44396.8, 73763.6, 132367, 249108");
                }
                cell_fall ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("415.889, 481.589, 615.616, 923.249, 1558.55, 2824.38, 5347.96", \
                        "554.355, 619.981, 753.676, 1059.84, 1695.31, 2961.4, 5485.68", \
                        "1040.61, 1105.9, 1238.6, 1539.33, 2174.97, 3441.24, 5965.99", \
                        "2767.92, 2844.49, 2977.35, 3255.84, 3889.81, 5155.87, 7681.11", \
                        "7828.23, 8045.24, 8399.91, 8932.16, 9734.13, 11000.2, 13518", \
                        "23459.5, 24219, 25436.6, 27199.1, 29594, 32628.4, 36198.3", \
                        "61084, 63579.9, 67550.4, 73225.7, 80789.4, 89922.7, 99779.3");
                }
                fall_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("388.911, 489.144, 704.761, 1132.8, 1980.07, 3603.44, 6818.56", \
                        "388.082, 487.011, 702.615, 1130.86, 1978.56, 3603.46, 6818.53", \
                        "385.779, 480.267, 695.336, 1124.24, 1973.22, 3603.54, 6818.45", \
                        "537.219, 589.223, 743.351, 1121.29, 1952.81, 3603.91, 6818.27", \
                        "1596.81, 1657.66, 1758.76, 1977.31, 2421.3, 3730.7, 6818.13", \
                        "5742.86, 5891.37, 6112.49, 6511.07, 7067.34, 7740.93, 8940.53", \
                        "19082.9, 19476.3, 20041, 21090.3, 22298.4, 23256, 23989.7");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("16822.5, 19081.2, 23707.8, 40197.1, 82948.9, 167519, 336033", \
                        "16462.2, 18761.7, 23454.8, 39722, 82620.6, 167316, 335919", \
                        "15795.6, 18100, 22814.1, 38083.8, 81403.1, 166421, 335187", \
                        "15565, 17770.1, 22304.5, 34677.1, 78141.3, 163555, 332784", \
                        "17281.9, 19294.5, 23468.6, 32517.1, 71871.5, 156905, 325971", \
                        "18952.4, 24028.7, 31613.5, 40394.4, 57616, 140220, 307561", \
                        "-9304.88, -4597.95, 4786.99, 23780.7, 61837.2, 117119, 265145");
                }
                cell_fall ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("62007.6, 67096.6, 76791, 95673, 133264, 209618, 364503", \
                        "62119.3, 67203.3, 76923.8, 95796.6, 133382, 209667, 364476", \
                        "62606.9, 67751.5, 77588.7, 96546.6, 134141, 210279, 365113", \
                        "64522, 69850.4, 80023.9, 99400.9, 137272, 213442, 367783", \
                        "70255, 75726.9, 86284.7, 106495, 145468, 222291, 376524", \
                        "90482.2, 95694.9, 105968, 126199, 166064, 244790, 400879", \
                        "147164, 151635, 160777, 179511, 217773, 295398, 451737");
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
            value : 7.8321e-05;
            when : "!A&!E[0]";
        }
        leakage_power () {
            value : 7.46126e-05;
            when : "!A&E[0]";
        }
        leakage_power () {
            value : 4.88444e-05;
            when : "A&!E[0]";
        }
        leakage_power () {
            value : 3.37033e-05;
            when : "A&E[0]";
        }
        cell_leakage_power : 5.88703e-05;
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
            capacitance : 5.44954;
            rise_capacitance : 5.40834;
            fall_capacitance : 5.49074;
            max_transition : 150000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        bus ("E") {
            bus_type : "bus_0_0";
            direction : "input";
            pin ("E[0]") {
                direction : "input";
                capacitance : 3.57;
                rise_capacitance : 3.57028;
                fall_capacitance : 3.56972;
                max_transition : 150000;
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
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("17068, 18578.5, 21598.7, 27633.9, 39684.6, 63794.8, 111985", \
                        "17146.9, 18665.1, 21694.8, 27737.8, 39805.4, 63892.2, 112107", \
                        "17489.5, 19014.4, 22057, 28122.9, 40215.7, 64337.1, 112530", \
                        "19010.6, 20536.6, 23582.5, 29657.3, 41769.2, 65929.9, 114164", \
                        "24614.3, 26138.4, 29181.5, 35253.6, 47368, 71546.6, 119816", \
                        "46871, 48392.5, 51431.3, 57497.2, 69603.3, 93771.4, 142047", \
                        "116896, 118932, 122555, 128736, 140817, 164962, 213216");
                }
                rise_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("19643.8, 21632.6, 25610.5, 33566.7, 49479.9, 81307.6, 144964", \
                        "19643.7, 21632.5, 25610.4, 33566.6, 49479.8, 81307.3, 144964", \
                        "19643.7, 21632.5, 25610.3, 33566.5, 49479.7, 81307.2, 144963", \
                        "19643.7, 21632.4, 25610.2, 33566.3, 49479.5, 81307, 144963", \
                        "19643.3, 21632.1, 25609.9, 33566.1, 49479.3, 81306.8, 144963", \
                        "19637.8, 21628.5, 25608.1, 33565.2, 49478.8, 81306.4, 144962", \
                        "30341, 31158.1, 33165.6, 38249.2, 50963.2, 81305.2, 144962");
                }
                cell_fall ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("442.947, 475.471, 540.474, 670.36, 929.926, 1448.71, 2485.5", \
                        "590.084, 622.622, 687.649, 817.585, 1077.24, 1596.22, 2633.64", \
                        "1105.23, 1137.8, 1202.88, 1332.88, 1592.57, 2111.73, 3149.62", \
                        "2946.1, 2978.66, 3043.73, 3173.76, 3433.58, 3952.96, 4990.81", \
                        "8666.9, 8765.69, 8940.62, 9225.95, 9645.09, 10213.4, 11251.3", \
                        "26841.1, 27213.3, 27870.5, 28937.5, 30494.3, 32526.7, 34942.2", \
                        "72444.5, 73696.4, 75902.1, 79472.4, 84660.6, 91399, 99357.6");
                }
                fall_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("432.362, 476.805, 565.691, 743.453, 1098.95, 1809.83, 3231.19", \
                        "432.388, 476.833, 565.72, 743.485, 1098.99, 1809.88, 3231.25", \
                        "432.454, 476.9, 565.79, 743.564, 1099.08, 1810, 3231.38", \
                        "502.38, 534.789, 604.381, 757.699, 1099.19, 1810.15, 3231.55", \
                        "1497.06, 1516.03, 1547.4, 1593.02, 1678.98, 2073.12, 3258.64", \
                        "5705.01, 5759.06, 5847.82, 5976.16, 6133.76, 6299.25, 6456.26", \
                        "19416.5, 19553.8, 19778.8, 20101.4, 20491.1, 20891.6, 21262.3");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!E[0]";
                cell_rise ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("17068, 18578.5, 21598.7, 27633.9, 39684.6, 63794.8, 111985", \
                        "17146.9, 18665.1, 21694.8, 27737.8, 39805.4, 63892.2, 112107", \
                        "17489.5, 19014.4, 22057, 28122.9, 40215.7, 64337.1, 112530", \
                        "19010.6, 20536.6, 23582.5, 29657.3, 41769.2, 65929.9, 114164", \
                        "24614.3, 26138.4, 29181.5, 35253.6, 47368, 71546.6, 119816", \
                        "46871, 48392.5, 51431.3, 57497.2, 69603.3, 93771.4, 142047", \
                        "116896, 118932, 122555, 128736, 140817, 164962, 213216");
                }
                rise_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("19643.8, 21632.6, 25610.5, 33566.7, 49479.9, 81307.6, 144964", \
                        "19643.7, 21632.5, 25610.4, 33566.6, 49479.8, 81307.3, 144964", \
                        "19643.7, 21632.5, 25610.3, 33566.5, 49479.7, 81307.2, 144963", \
                        "19643.7, 21632.4, 25610.2, 33566.3, 49479.5, 81307, 144963", \
                        "19643.3, 21632.1, 25609.9, 33566.1, 49479.3, 81306.8, 144963", \
                        "19637.8, 21628.5, 25608.1, 33565.2, 49478.8, 81306.4, 144962", \
                        "30341, 31158.1, 33165.6, 38249.2, 50963.2, 81305.2, 144962");
                }
                cell_fall ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("442.947, 475.471, 540.474, 670.36, 929.926, 1448.71, 2485.5", \
                        "590.084, 622.622, 687.649, 817.585, 1077.24, 1596.22, 2633.64", \
                        "1105.23, 1137.8, 1202.88, 1332.88, 1592.57, 2111.73, 3149.62", \
                        "2946.1, 2978.66, 3043.73, 3173.76, 3433.58, 3952.96, 4990.81", \
                        "8666.9, 8765.69, 8940.62, 9225.95, 9645.09, 10213.4, 11251.3", \
                        "26841.1, 27213.3, 27870.5, 28937.5, 30494.3, 32526.7, 34942.2", \
                        "72444.5, 73696.4, 75902.1, 79472.4, 84660.6, 91399, 99357.6");
                }
                fall_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("432.362, 476.805, 565.691, 743.453, 1098.95, 1809.83, 3231.19", \
                        "432.388, 476.833, 565.72, 743.485, 1098.99, 1809.88, 3231.25", \
                        "432.454, 476.9, 565.79, 743.564, 1099.08, 1810, 3231.38", \
                        "502.38, 534.789, 604.381, 757.699, 1099.19, 1810.15, 3231.55", \
                        "1497.06, 1516.03, 1547.4, 1593.02, 1678.98, 2073.12, 3258.64", \
                        "5705.01, 5759.06, 5847.82, 5976.16, 6133.76, 6299.25, 6456.26", \
                        "19416.5, 19553.8, 19778.8, 20101.4, 20491.1, 20891.6, 21262.3");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!E[0]";
                rise_power ("energy_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("1.41661, 1.41265, 1.41417, 1.41221, 1.40515, 1.41856, 1.41878", \
                        "1.41043, 1.4107, 1.41119, 1.41123, 1.41197, 1.41201, 1.42398", \
                        "1.40436, 1.40504, 1.40619, 1.40774, 1.4094, 1.41056, 1.41083", \
                        "1.39676, 1.39746, 1.3988, 1.40081, 1.40357, 1.40581, 1.40728", \
                        "1.38826, 1.389, 1.39028, 1.39226, 1.39533, 1.39891, 1.40273", \
                        "1.37997, 1.38064, 1.38184, 1.38373, 1.3864, 1.38985, 1.39392", \
                        "1.37286, 1.3735, 1.37462, 1.37635, 1.3789, 1.38213, 1.38589");
                }
                fall_power ("energy_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("-0.208391, -0.204785, -0.199163, -0.193279, -0.190757, -0.190556, -0.190886", \
                        "-0.208769, -0.205049, -0.199231, -0.193114, -0.190723, -0.190499, -0.190586", \
                        "-0.210305, -0.206385, -0.200155, -0.193596, -0.190699, -0.190247, -0.190419", \
                        "-0.211177, -0.207277, -0.201176, -0.194737, -0.191717, -0.191045, -0.190754", \
                        "-0.206108, -0.203948, -0.200659, -0.197029, -0.194473, -0.193071, -0.19214", \
                        "-0.208906, -0.208098, -0.206687, -0.204496, -0.201599, -0.198471, -0.195821", \
                        "-0.218113, -0.217423, -0.216137, -0.214125, -0.211113, -0.207177, -0.202811");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "E[0]";
                cell_rise ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("16286.6, 17285.3, 19282.7, 23271.8, 31221.4, 47104, 78801.4", \
                        "16353.2, 17359.2, 19365.5, 23361.8, 31328.5, 47190.5, 78913", \
                        "16692.2, 17702.3, 19717.3, 23732.4, 31722.3, 47619, 79321.5", \
                        "18233.8, 19244, 21260.3, 25280, 33276.3, 49199.4, 80937.8", \
                        "23861.1, 24869.6, 26882.6, 30897.7, 38897.8, 54837.4, 86596.1", \
                        "46158.8, 47165.5, 49174.8, 53184.8, 61177.4, 77105.4, 108872", \
                        "115466, 116861, 119448, 123998, 132028, 147961, 179728");
                }
                rise_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("13831.8, 14992.6, 17369.8, 22337.2, 32602.2, 53233.5, 94454.8", \
                        "13858.9, 15014.9, 17383.6, 22340.7, 32602.3, 53233.5, 94454.8", \
                        "13913.1, 15062, 17414.4, 22349, 32602.7, 53233.5, 94454.8", \
                        "13978, 15120.9, 17456.7, 22362.3, 32603.3, 53233.5, 94454.8", \
                        "14044.5, 15182.9, 17504, 22378.8, 32604.2, 53233.4, 94454.8", \
                        "14124.5, 15258.7, 17564.2, 22401, 32605.4, 53233.4, 94454.8", \
                        "22334.6, 22651.9, 23542.5, 26453.3, 34516.1, 53408.6, 94454.9");
                }
                cell_fall ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("378.132, 401.696, 448.663, 542.207, 728.446, 1099.3, 1837.78", \
                        "525.688, 549.362, 596.49, 690.205, 876.559, 1247.48, 1986.37", \
                        "1042.34, 1066.04, 1113.24, 1207.07, 1393.48, 1764.37, 2503.3", \
                        "2874.56, 2900.3, 2947.84, 3041.27, 3227.2, 3597.57, 4335.9", \
                        "8381.5, 8463.52, 8611.99, 8862.57, 9247.61, 9781.47, 10538.8", \
                        "25720.5, 26019.3, 26559, 27465.9, 28847.5, 30735.6, 33079.1", \
                        "68699.6, 69682.3, 71457.2, 74436.2, 78966.5, 85132.6, 92716.2");
                }
                fall_transition ("delay_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("310.124, 341.189, 403.303, 527.395, 775.101, 1269.27, 2255.26", \
                        "309.964, 340.962, 402.962, 526.89, 774.411, 1268.47, 2254.51", \
                        "309.347, 340.304, 402.216, 525.968, 773.234, 1267.08, 2253.13", \
                        "381.498, 403.443, 450.003, 551.331, 775.821, 1265.3, 2251.6", \
                        "1171.06, 1205.3, 1264.16, 1355.54, 1479.88, 1691.37, 2385.81", \
                        "4311.85, 4424.54, 4615.1, 4902.26, 5274.86, 5692.24, 6120.14", \
                        "14463.4, 14812.8, 15400.2, 16279.1, 17394.2, 18573.2, 19653.9");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "E[0]";
                rise_power ("energy_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("1.72626, 1.72428, 1.72879, 1.73122, 1.72935, 1.74817, 1.75429", \
                        "1.71786, 1.72023, 1.72394, 1.72836, 1.73443, 1.74057, 1.75849", \
                        "1.70834, 1.7111, 1.71549, 1.72164, 1.72912, 1.73687, 1.74379", \
                        "1.69793, 1.70064, 1.70528, 1.71195, 1.71994, 1.72842, 1.73719", \
                        "1.68694, 1.68962, 1.69395, 1.70019, 1.70867, 1.71891, 1.72978", \
                        "1.67689, 1.67934, 1.68334, 1.68926, 1.69712, 1.70666, 1.71743", \
                        "1.67039, 1.67236, 1.67572, 1.68088, 1.68811, 1.69708, 1.70725");
                }
                fall_power ("energy_7x7") {
                    index_1("100, 300, 1000, 3500, 12000, 45000, 150000");
                    index_2("0.5, 1, 2, 4, 8, 16, 32");
                    values("-0.239869, -0.235374, -0.228162, -0.217902, -0.205033, -0.1906, -0.175956", \
                        "-0.239535, -0.234979, -0.227706, -0.217408, -0.204852, -0.19051, -0.175654", \
                        "-0.23909, -0.234672, -0.227501, -0.217321, -0.204569, -0.190177, -0.175596", \
                        "-0.236796, -0.233066, -0.226685, -0.217257, -0.205155, -0.191178, -0.176469", \
                        "-0.2299, -0.227342, -0.222834, -0.215539, -0.205119, -0.192114, -0.177773", \
                        "-0.217561, -0.21619, -0.213635, -0.209128, -0.201893, -0.191573, -0.178763", \
                        "-0.202772, -0.201993, -0.200481, -0.197858, -0.193562, -0.187013, -0.177649");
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
