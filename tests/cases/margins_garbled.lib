library ("otkeep__ss_n40") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("otkeep_dand2_1") {
        area : 11.2608;
        pin ("X") {
            direction : "output";
            function : "(CLK&A&B)";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0100000");
                    values("0.2000000, 0.30.00000", \
                           "0.3000000, 0.4000000", \
                           "0.5000000, 0.6000000");
                }
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0100000");
                    values("0.9000000, 0.9500000", \
                           "0.9900000, 0.9990000", \
                           "0.9990000, 0.9999000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0100000");
                    values("0.2500000, 0.3500000", \
                           "0.3500000, 0.4500000", \
                           "0.5500000, 0.6500000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000, 0.1224740, 1.5000000");
                    index_2("0.0005000, 0.0100000");
                    values("0.1000000, 0.2000000", \
                           "0.2000000, 0.3000000", \
                           "0.4000000, 0.5000000");
                }
            }
        }
    }
}
