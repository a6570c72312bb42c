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
                    values("0.2000000, 0.3000000", \
