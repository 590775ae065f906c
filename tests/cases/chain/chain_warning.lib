/* Hand-written Liberty case for the chain check tests: chain_inverter.lib with a spare cell whose
   timing_sense OpenSTA does not know, so that OpenSTA prints a warning */
library ("chain_warning") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt_025C_0v40";
    operating_conditions ("tt_025C_0v40") {
        voltage : 0.4;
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
    voltage_map("VPB", 0.4);
    voltage_map("VPWR", 0.4);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.4;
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
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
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
                    values("0.04, 0.072, 0.192", \
                        "0.058, 0.09, 0.21", \
                        "0.138, 0.17, 0.29");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.025, 0.041, 0.101", \
                        "0.034, 0.05, 0.11", \
                        "0.074, 0.09, 0.15");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.03, 0.07, 0.22", \
                        "0.03, 0.07, 0.22", \
                        "0.03, 0.07, 0.22");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.005, 0.02");
                    values("0.015, 0.035, 0.11", \
                        "0.015, 0.035, 0.11", \
                        "0.015, 0.035, 0.11");
                }
            }
        }
    }

    cell ("chain_spare") {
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
