library ("otkeep__tt_27") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("otkeep_dand2_1") {
        area : 11.261;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 0.1224740, 1.5000000");
                    values("0.000, 0.012, 0.250", \
                        "0.000, 0.000, 0.125");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0020000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000, 1.5000000");
                    index_2("0.0100000, 0.1224740, 1.5000000");
                    values("0.000, 0.012, 0.250", \
                        "0.000, 0.000");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&A&B)";
        }
    }
}
