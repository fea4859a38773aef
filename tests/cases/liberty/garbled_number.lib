/* A figure with a letter for a digit */
library ("icdot__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 1.5;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("icdot_clkinv_2") {
        area : 5.0048;
        dont_use : true;
        leakage_power () {
            value : 0.0066;
            when : "!A";
        }
        leakage_power () {
            value : 0.0178;
            when : "A";
        }
        cell_leakage_power : 0.0122;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0053;
            rise_capacitance : 0.0053;
            fall_capacitance : 0.0052;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.005;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.005");
                    values ("0.0204, 0.04S7", \
                        "0.0391, 0.0689");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.005");
                    values ("0.0251, 0.0712", \
                        "0.0433, 0.0815");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.005");
                    values ("0.0169, 0.0348", \
                        "0.0297, 0.0521");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.005");
                    values ("0.0153, 0.0427", \
                        "0.0288, 0.0532");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.005");
                    values ("0.0031, 0.0029", \
                        "0.0044, 0.0041");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.005");
                    values ("0.0029, 0.0027", \
                        "0.004, 0.0038");
                }
            }
        }
    }
}
