/* Hand-written case: made_up_inv.lib with rise_power and fall_power exchanged, an inverter at 0.60 V whose power tables have corners that all differ */
library ("power_case") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt_025C_0v60";
    operating_conditions ("tt_025C_0v60") {
        voltage : 0.6;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 0.6);
    voltage_map("VPWR", 0.6);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.6;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;

    cell ("made_up__inv_1") {
        leakage_power () {
            value : 0.02;
            when : "!A";
        }
        leakage_power () {
            value : 0.005;
            when : "A";
        }
        area : 3.7536;
        cell_leakage_power : 0.0125;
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
            capacitance : 0.00115;
            rise_capacitance : 0.0011;
            fall_capacitance : 0.0012;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("10, 20, 40");
                    index_2("0.001, 0.004, 0.016");
                    values("-0.0001, -0.00009, -0.00007", \
                        "-0.00011, -0.00008, -0.00006", \
                        "-0.00013, -0.00012, -0.00005");
                }
                related_pin : "A";
                fall_power ("power_outputs_1") {
                    index_1("10, 20, 40");
                    index_2("0.001, 0.004, 0.016");
                    values("0.0004, 0.00042, 0.00046", \
                        "0.00038, 0.00041, 0.00045", \
                        "0.00035, 0.00039, 0.00044");
                }
            }
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1("10, 40");
                    index_2("0.001, 0.016");
                    values("50, 80", \
                        "60, 90");
                }
                cell_fall ("del_1_2_2") {
                    index_1("10, 40");
                    index_2("0.001, 0.016");
                    values("20, 40", \
                        "30, 50");
                }
                rise_transition ("del_1_2_2") {
                    index_1("10, 40");
                    index_2("0.001, 0.016");
                    values("60, 150", \
                        "70, 160");
                }
                fall_transition ("del_1_2_2") {
                    index_1("10, 40");
                    index_2("0.001, 0.016");
                    values("15, 40", \
                        "25, 50");
                }
            }
        }
    }
}
