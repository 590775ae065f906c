/* Hand-written Liberty case for the paths check tests: one two-input NAND, for the side-input tie */
library ("paths_nand") {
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
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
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
            capacitance : 0.0023;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.030, 0.031, 0.032", \
                        "0.033, 0.034, 0.035", \
                        "0.036, 0.037, 0.038");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.040, 0.041, 0.042", \
                        "0.043, 0.044, 0.045", \
                        "0.046, 0.047, 0.048");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.050, 0.051, 0.052", \
                        "0.053, 0.054, 0.055", \
                        "0.056, 0.057, 0.058");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.060, 0.061, 0.062", \
                        "0.063, 0.064, 0.065", \
                        "0.066, 0.067, 0.068");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.050, 0.051, 0.052", \
                        "0.053, 0.054, 0.055", \
                        "0.056, 0.057, 0.058");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.060, 0.061, 0.062", \
                        "0.063, 0.064, 0.065", \
                        "0.066, 0.067, 0.068");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.070, 0.071, 0.072", \
                        "0.073, 0.074, 0.075", \
                        "0.076, 0.077, 0.078");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.080, 0.081, 0.082", \
                        "0.083, 0.084, 0.085", \
                        "0.086, 0.087, 0.088");
                }
            }
        }
    }
}
