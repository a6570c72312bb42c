library ("verilog_pairs") {
    /* The setup of each data pin is at the middle of its 3 x 3 table, and unequal across pins. */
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
    cell ("otkeep_dao22_1") {
        area : 13.763200000;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0015000;
            clock : "true";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.0330, 0.0400, 0.0470", \
                        "0.0630, 0.0700, 0.0770", \
                        "0.0930, 0.1000, 0.1070");
                }
            }
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.2480, 0.2550, 0.2620", \
                        "0.2780, 0.2850, 0.2920", \
                        "0.3080, 0.3150, 0.3220");
                }
            }
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.0980, 0.1050, 0.1120", \
                        "0.1280, 0.1350, 0.1420", \
                        "0.1580, 0.1650, 0.1720");
                }
            }
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.0030, 0.0100, 0.0170", \
                        "0.0330, 0.0400, 0.0470", \
                        "0.0630, 0.0700, 0.0770");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&((A1&A2)|(B1&B2)))";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.1716, 0.1726, 0.1736, 0.1746, 0.1756, 0.1766, 0.1776", \
                        "0.1816, 0.1826, 0.1836, 0.1846, 0.1856, 0.1866, 0.1876", \
                        "0.1916, 0.1926, 0.1936, 0.1946, 0.1956, 0.1966, 0.1976", \
                        "0.2016, 0.2026, 0.2036, 0.2046, 0.2056, 0.2066, 0.2076", \
                        "0.2116, 0.2126, 0.2136, 0.2146, 0.2156, 0.2166, 0.2176", \
                        "0.2216, 0.2226, 0.2236, 0.2246, 0.2256, 0.2266, 0.2276", \
                        "0.2316, 0.2326, 0.2336, 0.2346, 0.2356, 0.2366, 0.2376");
                }
                cell_fall ("del_1_7_7") {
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
            timing () {
                related_pin : "A1";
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
            timing () {
                related_pin : "A2";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2316, 0.2326, 0.2336, 0.2346, 0.2356, 0.2366, 0.2376", \
                        "0.2416, 0.2426, 0.2436, 0.2446, 0.2456, 0.2466, 0.2476", \
                        "0.2516, 0.2526, 0.2536, 0.2546, 0.2556, 0.2566, 0.2576", \
                        "0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676", \
                        "0.2716, 0.2726, 0.2736, 0.2746, 0.2756, 0.2766, 0.2776", \
                        "0.2816, 0.2826, 0.2836, 0.2846, 0.2856, 0.2866, 0.2876", \
                        "0.2916, 0.2926, 0.2936, 0.2946, 0.2956, 0.2966, 0.2976");
                }
            }
            timing () {
                related_pin : "B1";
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
                related_pin : "B2";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2416, 0.2426, 0.2436, 0.2446, 0.2456, 0.2466, 0.2476", \
                        "0.2516, 0.2526, 0.2536, 0.2546, 0.2556, 0.2566, 0.2576", \
                        "0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676", \
                        "0.2716, 0.2726, 0.2736, 0.2746, 0.2756, 0.2766, 0.2776", \
                        "0.2816, 0.2826, 0.2836, 0.2846, 0.2856, 0.2866, 0.2876", \
                        "0.2916, 0.2926, 0.2936, 0.2946, 0.2956, 0.2966, 0.2976", \
                        "0.3016, 0.3026, 0.3036, 0.3046, 0.3056, 0.3066, 0.3076");
                }
            }
        }
    }
    cell ("otkeep_doa22_1") {
        area : 13.763200000;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0015000;
            clock : "true";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.1780, 0.1850, 0.1920", \
                        "0.2080, 0.2150, 0.2220", \
                        "0.2380, 0.2450, 0.2520");
                }
            }
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.0230, 0.0300, 0.0370", \
                        "0.0530, 0.0600, 0.0670", \
                        "0.0830, 0.0900, 0.0970");
                }
            }
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.2930, 0.3000, 0.3070", \
                        "0.3230, 0.3300, 0.3370", \
                        "0.3530, 0.3600, 0.3670");
                }
            }
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.0680, 0.0750, 0.0820", \
                        "0.0980, 0.1050, 0.1120", \
                        "0.1280, 0.1350, 0.1420");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&((A1|A2)&(B1|B2)))";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.1816, 0.1826, 0.1836, 0.1846, 0.1856, 0.1866, 0.1876", \
                        "0.1916, 0.1926, 0.1936, 0.1946, 0.1956, 0.1966, 0.1976", \
                        "0.2016, 0.2026, 0.2036, 0.2046, 0.2056, 0.2066, 0.2076", \
                        "0.2116, 0.2126, 0.2136, 0.2146, 0.2156, 0.2166, 0.2176", \
                        "0.2216, 0.2226, 0.2236, 0.2246, 0.2256, 0.2266, 0.2276", \
                        "0.2316, 0.2326, 0.2336, 0.2346, 0.2356, 0.2366, 0.2376", \
                        "0.2416, 0.2426, 0.2436, 0.2446, 0.2456, 0.2466, 0.2476");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676", \
                        "0.2716, 0.2726, 0.2736, 0.2746, 0.2756, 0.2766, 0.2776", \
                        "0.2816, 0.2826, 0.2836, 0.2846, 0.2856, 0.2866, 0.2876", \
                        "0.2916, 0.2926, 0.2936, 0.2946, 0.2956, 0.2966, 0.2976", \
                        "0.3016, 0.3026, 0.3036, 0.3046, 0.3056, 0.3066, 0.3076", \
                        "0.3116, 0.3126, 0.3136, 0.3146, 0.3156, 0.3166, 0.3176", \
                        "0.3216, 0.3226, 0.3236, 0.3246, 0.3256, 0.3266, 0.3276");
                }
            }
            timing () {
                related_pin : "A1";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2516, 0.2526, 0.2536, 0.2546, 0.2556, 0.2566, 0.2576", \
                        "0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676", \
                        "0.2716, 0.2726, 0.2736, 0.2746, 0.2756, 0.2766, 0.2776", \
                        "0.2816, 0.2826, 0.2836, 0.2846, 0.2856, 0.2866, 0.2876", \
                        "0.2916, 0.2926, 0.2936, 0.2946, 0.2956, 0.2966, 0.2976", \
                        "0.3016, 0.3026, 0.3036, 0.3046, 0.3056, 0.3066, 0.3076", \
                        "0.3116, 0.3126, 0.3136, 0.3146, 0.3156, 0.3166, 0.3176");
                }
            }
            timing () {
                related_pin : "A2";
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
                related_pin : "B1";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2316, 0.2326, 0.2336, 0.2346, 0.2356, 0.2366, 0.2376", \
                        "0.2416, 0.2426, 0.2436, 0.2446, 0.2456, 0.2466, 0.2476", \
                        "0.2516, 0.2526, 0.2536, 0.2546, 0.2556, 0.2566, 0.2576", \
                        "0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676", \
                        "0.2716, 0.2726, 0.2736, 0.2746, 0.2756, 0.2766, 0.2776", \
                        "0.2816, 0.2826, 0.2836, 0.2846, 0.2856, 0.2866, 0.2876", \
                        "0.2916, 0.2926, 0.2936, 0.2946, 0.2956, 0.2966, 0.2976");
                }
            }
            timing () {
                related_pin : "B2";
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
