/* Hand-written case: hd inv_1 and nand2_1 at 1.80 V with internal power, every table value different */
library ("energy_case") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00201;
            rise_capacitance : 0.00202;
            fall_capacitance : 0.00203;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.0005, 0.002, 0.01");
                    values("0.00101, 0.00107, 0.00113", \
                        "0.00103, 0.00109, 0.00127", \
                        "0.00131, 0.00137, 0.00149");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.0005, 0.002, 0.01");
                    values("0.00211, 0.00223, 0.00227", \
                        "0.00229, 0.00233, 0.00239", \
                        "0.00241, 0.00251, 0.00257");
                }
            }
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00204;
            rise_capacitance : 0.00205;
            fall_capacitance : 0.00206;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("1, 2, 4, 8, 16");
                    values("0.0003, 0.0008, 0.0006, 0.0014, 0.0012");
                }
                rise_power ("power_inputs_1") {
                    index_1("1, 2, 4, 8, 16");
                    values("0.0005, 0.0009, 0.0007, 0.0016, 0.0011");
                }
            }
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00207;
            rise_capacitance : 0.00208;
            fall_capacitance : 0.00209;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("1, 2, 4, 8, 16");
                    values("-0.0004, -0.0002, -0.0001, 0.0001, 0.0004");
                }
                rise_power ("power_inputs_1") {
                    index_1("1, 2, 4, 8, 16");
                    values("-0.0006, -0.0005, -0.0003, -0.0002, 0.0003");
                }
            }
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("1, 2, 4, 8");
                    index_2("0.001, 0.003, 0.007, 0.015, 0.031");
                    values("-0.0004, -0.0003, -0.0001, 0.0002, 0.0006", \
                        "-0.0005, -0.00045, -0.00015, 0.00025, 0.0008", \
                        "-0.0007, -0.00055, -0.00035, 0.00005, 0.0009", \
                        "-0.0011, -0.0009, -0.00065, -0.00012, 0.0013");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("1, 2, 4, 8");
                    index_2("0.001, 0.003, 0.007, 0.015, 0.031");
                    values("0.0010, 0.0013, 0.0019, 0.0026, 0.0037", \
                        "0.0011, 0.0015, 0.0022, 0.0030, 0.0044", \
                        "0.0014, 0.0017, 0.0025, 0.0035, 0.0052", \
                        "0.0020, 0.0021, 0.0028, 0.0041, 0.0063");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.0005, 0.002, 0.01");
                    values("0.00301, 0.00307, 0.00311", \
                        "0.00313, 0.00317, 0.00331", \
                        "0.00337, 0.00347, 0.00349");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.0005, 0.002, 0.01");
                    values("0.00401, 0.00409, 0.00419", \
                        "0.00421, 0.00431, 0.00433", \
                        "0.00439, 0.00443, 0.00449");
                }
            }
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
