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
