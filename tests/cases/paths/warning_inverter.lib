/* Hand-written Liberty case for the paths check tests: one inverter with 3 by 3 tables whose entries all
   differ and whose rise and fall tables are unequal, and a spare cell with a timing_sense that OpenSTA does not know */
library ("paths_warning") {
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
            capacitance : 0.0024;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.021, 0.045, 0.128", \
                        "0.033, 0.058, 0.142", \
                        "0.071, 0.099, 0.187");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.015, 0.031, 0.087", \
                        "0.026, 0.043, 0.101", \
                        "0.058, 0.079, 0.139");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.018, 0.052, 0.181", \
                        "0.029, 0.061, 0.189", \
                        "0.072, 0.098, 0.221");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.012, 0.033, 0.112", \
                        "0.022, 0.041, 0.119", \
                        "0.061, 0.077, 0.143");
                }
            }
        }
    }

    cell ("paths_spare") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate_and_more";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
                }
            }
        }
    }
}
