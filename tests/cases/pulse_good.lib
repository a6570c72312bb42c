library ("otkeep__ss_n40") {
    define(min_pulse_width_mode,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    min_pulse_width_mode : "max";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0013283400, 0.0035289500, 0.0093752600, 0.0249070000, 0.0661697000, 0.1757910000");
    }
    /* domino cells */
    cell ("otkeep_dand2_1") {
        area : 10.009600000;
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.000, 0.000, 0.000", "0.000, 0.000, 0.000", "0.100, 0.050, 0.000");
                }
            }
        }
        pin ("B") {
            capacitance : 0.0017000000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.000, 0.000, 0.000", "0.000, 0.000, 0.000", "0.100, 0.050, 0.000");
                }
            }
        }
        pin ("CLK") {
            capacitance : 0.0024000000;
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.4100000000, 0.5200000000, 1.3000000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.2000000000, 0.2500000000, 0.9000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("X") {
            direction : "output";
            function : "(A&B&CLK)";
            max_capacitance : 0.1757910000;
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013283400, 0.0035289500, 0.0093752600, 0.0249070000, 0.0661697000, 0.1757910000");
                    values("0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
                        "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
                        "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
                        "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
                        "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
                        "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
                        "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013283400, 0.0035289500, 0.0093752600, 0.0249070000, 0.0661697000, 0.1757910000");
                    values("0.3190903000, 0.3289237000, 0.3495668000, 0.3895317000, 0.4648215000, 0.6163044000, 0.9633411000", \
                        "0.3223206000, 0.3320963000, 0.3527997000, 0.3926703000, 0.4680527000, 0.6195656000, 0.9665978000", \
                        "0.3323149000, 0.3421001000, 0.3625892000, 0.4023682000, 0.4776523000, 0.6293935000, 0.9767384000", \
                        "0.3590631000, 0.3690398000, 0.3895445000, 0.4290070000, 0.5047419000, 0.6564694000, 1.0037350000", \
                        "0.4177338000, 0.4274977000, 0.4480879000, 0.4875928000, 0.5633634000, 0.7149081000, 1.0622273000", \
                        "0.5324310000, 0.5425175000, 0.5631512000, 0.6035358000, 0.6794277000, 0.8312054000, 1.1787290000", \
                        "0.7254669000, 0.7366381000, 0.7595250000, 0.8035871000, 0.8850058000, 1.0440845000, 1.3957675000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013283400, 0.0035289500, 0.0093752600, 0.0249070000, 0.0661697000, 0.1757910000");
                    values("0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("otkeep_dao21_1") {
        area : 12.512000000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.3000000000, 0.4000000000, 1.1000000000");
                }
                related_pin : "CLK";
                timing_type : "min_pulse_width";
            }
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013283400, 0.0035289500, 0.0093752600, 0.0249070000, 0.0661697000, 0.2000000000");
                    values("0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17", \
                        "0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27", \
                        "0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37", \
                        "0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.47", \
                        "0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57", \
                        "0.61, 0.62, 0.63, 0.64, 0.65, 0.66, 0.67", \
                        "0.71, 0.72, 0.73, 0.74, 0.75, 0.76, 0.77");
                }
                related_pin : "CLK";
                timing_type : "combinational";
            }
        }
    }
}
