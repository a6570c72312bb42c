library ("specify_setup_missing") {
    /* B has no setup group. */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("otkeep_dand2_1") {
        area : 10.010000000;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0015000;
            clock : "true";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.0500000, 0.1224741, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.1000, 0.1010, 0.1020", \
                        "0.1100, 0.1110, 0.1120", \
                        "0.1200, 0.1210, 0.1220", \
                        "0.1300, 0.1310, 0.1320");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0015000;
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&A&B)";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.1616, 0.1626, 0.1636, 0.1646, 0.1656, 0.1666, 0.1676", \
                        "0.1716, 0.1726, 0.1736, 0.1746, 0.1756, 0.1766, 0.1776", \
                        "0.1816, 0.1826, 0.1836, 0.1846, 0.1856, 0.1866, 0.1876", \
                        "0.1916, 0.1926, 0.1936, 0.1946, 0.1956, 0.1966, 0.1976", \
                        "0.2016, 0.2026, 0.2036, 0.2046, 0.2056, 0.2066, 0.2076", \
                        "0.2116, 0.2126, 0.2136, 0.2146, 0.2156, 0.2166, 0.2176", \
                        "0.2216, 0.2226, 0.2236, 0.2246, 0.2256, 0.2266, 0.2276");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2116, 0.2126, 0.2136, 0.2146, 0.2156, 0.2166, 0.2176", \
                        "0.2216, 0.2226, 0.2236, 0.2246, 0.2256, 0.2266, 0.2276", \
                        "0.2316, 0.2326, 0.2336, 0.2346, 0.2356, 0.2366, 0.2376", \
                        "0.2416, 0.2426, 0.2436, 0.2446, 0.2456, 0.2466, 0.2476", \
                        "0.2516, 0.2526, 0.2536, 0.2546, 0.2556, 0.2566, 0.2576", \
                        "0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676", \
                        "0.2716, 0.2726, 0.2736, 0.2746, 0.2756, 0.2766, 0.2776");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2116, 0.2126, 0.2136, 0.2146, 0.2156, 0.2166, 0.2176", \
                        "0.2216, 0.2226, 0.2236, 0.2246, 0.2256, 0.2266, 0.2276", \
                        "0.2316, 0.2326, 0.2336, 0.2346, 0.2356, 0.2366, 0.2376", \
                        "0.2416, 0.2426, 0.2436, 0.2446, 0.2456, 0.2466, 0.2476", \
                        "0.2516, 0.2526, 0.2536, 0.2546, 0.2556, 0.2566, 0.2576", \
                        "0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676", \
                        "0.2716, 0.2726, 0.2736, 0.2746, 0.2756, 0.2766, 0.2776");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2216, 0.2226, 0.2236, 0.2246, 0.2256, 0.2266, 0.2276", \
                        "0.2316, 0.2326, 0.2336, 0.2346, 0.2356, 0.2366, 0.2376", \
                        "0.2416, 0.2426, 0.2436, 0.2446, 0.2456, 0.2466, 0.2476", \
                        "0.2516, 0.2526, 0.2536, 0.2546, 0.2556, 0.2566, 0.2576", \
                        "0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676", \
                        "0.2716, 0.2726, 0.2736, 0.2746, 0.2756, 0.2766, 0.2776", \
                        "0.2816, 0.2826, 0.2836, 0.2846, 0.2856, 0.2866, 0.2876");
                }
            }
        }
    }
}
