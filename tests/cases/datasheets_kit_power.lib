library ("datasheets_kit_power") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("case_nand2_good") {
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("0.0050000, 0.0060000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("-0.0030000, -0.0040000");
                }
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_nand2_no_fall") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("-0.0030000, -0.0040000");
                }
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_nand2_no_power") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_nand2_when") {
        pin ("A") {
            direction : "input";
            internal_power () {
                when : "!B";
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("0.0050000, 0.0060000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("-0.0030000, -0.0040000");
                }
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_nand2_garbled") {
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("0.0050000, 0.00x6000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("-0.0030000, -0.0040000");
                }
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_nand2_short") {
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("0.0050000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000, 0.1224740");
                    values("-0.0030000, -0.0040000");
                }
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("case_buf_no_power") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
    cell ("case_and2_output_when") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            internal_power () {
                when : "B";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740");
                    index_2("0.0005, 0.01");
                    values("0.0010000, 0.0020000", \
                           "0.0030000, 0.0050000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.1224740");
                    index_2("0.0005, 0.01");
                    values("0.0020000, 0.0040000", \
                           "0.0050000, 0.0060000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000, 0.1224740");
                    index_2("0.0005, 0.01");
                    values("0.1000000, 0.2000000", \
                           "0.5000000, 0.7000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000, 0.1224740");
                    index_2("0.0005, 0.01");
                    values("0.1500000, 0.2500000", \
                           "0.4500000, 0.6000000");
                }
            }
        }
    }
}
