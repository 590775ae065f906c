/* Hand-written Liberty case for the mapping check tests; every table value is made up */
/* ABC's read_lib refuses a library of fewer than three cell classes, so a buffer is the third */
library ("tavlo_test_mapping") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.5;
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    default_operating_conditions : "test_0v50";
    operating_conditions ("test_0v50") {
        voltage : 0.5;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("tavlo_test__inv") {
        area : 2.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.0011;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.02;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.11, 0.23", \
                           "0.17, 0.31");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.09, 0.19", \
                           "0.14, 0.27");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.07, 0.29", \
                           "0.12, 0.36");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.06, 0.24", \
                           "0.1, 0.33");
                }
            }
        }
    }
    cell ("tavlo_test__nand2") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0013;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0014;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            max_capacitance : 0.02;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.13, 0.26", \
                           "0.19, 0.34");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.12, 0.25", \
                           "0.18, 0.32");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.08, 0.33", \
                           "0.14, 0.41");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.09, 0.35", \
                           "0.15, 0.43");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.14, 0.28", \
                           "0.21, 0.37");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.13, 0.27", \
                           "0.2, 0.35");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.085, 0.34", \
                           "0.15, 0.42");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.095, 0.36", \
                           "0.16, 0.44");
                }
            }
        }
    }
    cell ("tavlo_test__buf") {
        area : 40;
        pin ("A") {
            direction : "input";
            capacitance : 0.0012;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 0.02;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.21, 0.33", \
                           "0.27, 0.41");
                }
                cell_fall ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.2, 0.31", \
                           "0.26, 0.39");
                }
                rise_transition ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.075, 0.3", \
                           "0.13, 0.37");
                }
                fall_transition ("del_2_2") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01");
                    values("0.065, 0.25", \
                           "0.11, 0.34");
                }
            }
        }
    }
}
