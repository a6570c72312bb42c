library ("otkeep__ss_n40") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("otkeep_dao21_1") {
        area : 12.5120;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    values("0.400, 0.450, 0.900");
                }
            }
        }
        pin ("A1") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.110, 0.120, 0.130", "0.210, 0.220, 0.230", "0.310, 0.320, 0.330");
                }
            }
        }
        pin ("A2") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.100, 0.100, 0.100", "0.200, 0.200, 0.200", "0.300, 0.300, 0.300");
                }
            }
        }
        pin ("B1") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.300, 0.200, 0.000", \
                        "0.350, 0.250, -0.050", \
                        "0.500, 0.400, 0.200");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&(A1&A2|B1))";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0094240, 0.1776220");
                    values("0.242, 0.376, 2.795", \
                        "0.286, 0.421, 2.841", \
                        "0.691, 0.827, 3.256");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0094240, 0.1776220");
                    values("0.452, 0.539, 1.748", \
                        "0.513, 0.599, 1.809", \
                        "1.343, 1.430, 2.639");
                }
            }
        }
    }
}
