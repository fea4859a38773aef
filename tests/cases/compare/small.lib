/* Small Liberty file for the comparison tests */
library ("small") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0, 0.2");
        index_2 ("0.0, 0.2");
    }
    power_lut_template ("energy_2_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0, 0.2");
        index_2 ("0.0, 0.2");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.0, 0.2");
        index_2 ("0.0, 0.2");
    }
    cell ("small_inv") {
        area : 2.5024;
        cell_leakage_power : 0.012;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    index_1 ("0.0, 0.2");
                    index_2 ("0.0, 0.2");
                    values ("0.0, 1.0", \
                        "10.0, 11.0");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.0, 0.2");
                    index_2 ("0.0, 0.2");
                    values ("0.0, 0.2", "0.4, 0.6");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2_2") {
                    index_1 ("0.0, 0.2");
                    index_2 ("0.0, 0.2");
                    values ("0.002, 0.002", "0.006, 0.006");
                }
                fall_power ("energy_2_2") {
                    index_1 ("0.0, 0.2");
                    index_2 ("0.0, 0.2");
                    values ("0.001, 0.001", "0.001, 0.001");
                }
            }
        }
    }
    cell ("small_flop") {
        area : 20.0192;
        cell_leakage_power : 0.05;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.0, 0.2");
                    index_2 ("0.0, 0.2");
                    values ("0.0, 0.1", "0.3, 0.4");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.0, 0.2");
                    index_2 ("0.0, 0.2");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
            }
        }
    }
}
