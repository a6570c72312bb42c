library ("verilog_cells") {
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
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.0930, 0.1000, 0.1070", \
                        "0.1230, 0.1300, 0.1370", \
                        "0.1530, 0.1600, 0.1670");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.2080, 0.2150, 0.2220", \
                        "0.2380, 0.2450, 0.2520", \
                        "0.2680, 0.2750, 0.2820");
                }
            }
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
    cell ("otkeep_dand4_1") {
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
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.0740, 0.0810, 0.0880", \
                        "0.1040, 0.1110, 0.1180", \
                        "0.1340, 0.1410, 0.1480");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.1850, 0.1920, 0.1990", \
                        "0.2150, 0.2220, 0.2290", \
                        "0.2450, 0.2520, 0.2590");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.2960, 0.3030, 0.3100", \
                        "0.3260, 0.3330, 0.3400", \
                        "0.3560, 0.3630, 0.3700");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.4070, 0.4140, 0.4210", \
                        "0.4370, 0.4440, 0.4510", \
                        "0.4670, 0.4740, 0.4810");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&A&B&C&D)";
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
                    values ("0.3116, 0.3126, 0.3136, 0.3146, 0.3156, 0.3166, 0.3176", \
                        "0.3216, 0.3226, 0.3236, 0.3246, 0.3256, 0.3266, 0.3276", \
                        "0.3316, 0.3326, 0.3336, 0.3346, 0.3356, 0.3366, 0.3376", \
                        "0.3416, 0.3426, 0.3436, 0.3446, 0.3456, 0.3466, 0.3476", \
                        "0.3516, 0.3526, 0.3536, 0.3546, 0.3556, 0.3566, 0.3576", \
                        "0.3616, 0.3626, 0.3636, 0.3646, 0.3656, 0.3666, 0.3676", \
                        "0.3716, 0.3726, 0.3736, 0.3746, 0.3756, 0.3766, 0.3776");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.3216, 0.3226, 0.3236, 0.3246, 0.3256, 0.3266, 0.3276", \
                        "0.3316, 0.3326, 0.3336, 0.3346, 0.3356, 0.3366, 0.3376", \
                        "0.3416, 0.3426, 0.3436, 0.3446, 0.3456, 0.3466, 0.3476", \
                        "0.3516, 0.3526, 0.3536, 0.3546, 0.3556, 0.3566, 0.3576", \
                        "0.3616, 0.3626, 0.3636, 0.3646, 0.3656, 0.3666, 0.3676", \
                        "0.3716, 0.3726, 0.3736, 0.3746, 0.3756, 0.3766, 0.3776", \
                        "0.3816, 0.3826, 0.3836, 0.3846, 0.3856, 0.3866, 0.3876");
                }
            }
            timing () {
                related_pin : "C";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.3316, 0.3326, 0.3336, 0.3346, 0.3356, 0.3366, 0.3376", \
                        "0.3416, 0.3426, 0.3436, 0.3446, 0.3456, 0.3466, 0.3476", \
                        "0.3516, 0.3526, 0.3536, 0.3546, 0.3556, 0.3566, 0.3576", \
                        "0.3616, 0.3626, 0.3636, 0.3646, 0.3656, 0.3666, 0.3676", \
                        "0.3716, 0.3726, 0.3736, 0.3746, 0.3756, 0.3766, 0.3776", \
                        "0.3816, 0.3826, 0.3836, 0.3846, 0.3856, 0.3866, 0.3876", \
                        "0.3916, 0.3926, 0.3936, 0.3946, 0.3956, 0.3966, 0.3976");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.3416, 0.3426, 0.3436, 0.3446, 0.3456, 0.3466, 0.3476", \
                        "0.3516, 0.3526, 0.3536, 0.3546, 0.3556, 0.3566, 0.3576", \
                        "0.3616, 0.3626, 0.3636, 0.3646, 0.3656, 0.3666, 0.3676", \
                        "0.3716, 0.3726, 0.3736, 0.3746, 0.3756, 0.3766, 0.3776", \
                        "0.3816, 0.3826, 0.3836, 0.3846, 0.3856, 0.3866, 0.3876", \
                        "0.3916, 0.3926, 0.3936, 0.3946, 0.3956, 0.3966, 0.3976", \
                        "0.4016, 0.4026, 0.4036, 0.4046, 0.4056, 0.4066, 0.4076");
                }
            }
        }
    }
    cell ("otkeep_dor4_1") {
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
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.1130, 0.1200, 0.1270", \
                        "0.1430, 0.1500, 0.1570", \
                        "0.1730, 0.1800, 0.1870");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.1380, 0.1450, 0.1520", \
                        "0.1680, 0.1750, 0.1820", \
                        "0.1980, 0.2050, 0.2120");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.1630, 0.1700, 0.1770", \
                        "0.1930, 0.2000, 0.2070", \
                        "0.2230, 0.2300, 0.2370");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.0100000, 0.1224740, 1.5000000");
                    index_2 ("0.0100000, 0.1224740, 1.5000000");
                    values ("0.1880, 0.1950, 0.2020", \
                        "0.2180, 0.2250, 0.2320", \
                        "0.2480, 0.2550, 0.2620");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&(A|B|C|D))";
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
            timing () {
                related_pin : "C";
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
                related_pin : "D";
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
    cell ("otkeep_dao21_1") {
        area : 10.010000000;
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
                    values ("0.0530, 0.0600, 0.0670", \
                        "0.0830, 0.0900, 0.0970", \
                        "0.1130, 0.1200, 0.1270");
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
                    values ("0.2730, 0.2800, 0.2870", \
                        "0.3030, 0.3100, 0.3170", \
                        "0.3330, 0.3400, 0.3470");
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
                    values ("0.0130, 0.0200, 0.0270", \
                        "0.0430, 0.0500, 0.0570", \
                        "0.0730, 0.0800, 0.0870");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&((A1&A2)|B1))";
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
                related_pin : "A1";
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
                related_pin : "A2";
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
                related_pin : "B1";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013055, 0.0034085, 0.0088993, 0.0232356, 0.0606665, 0.1583960");
                    values ("0.2016, 0.2026, 0.2036, 0.2046, 0.2056, 0.2066, 0.2076", \
                        "0.2116, 0.2126, 0.2136, 0.2146, 0.2156, 0.2166, 0.2176", \
                        "0.2216, 0.2226, 0.2236, 0.2246, 0.2256, 0.2266, 0.2276", \
                        "0.2316, 0.2326, 0.2336, 0.2346, 0.2356, 0.2366, 0.2376", \
                        "0.2416, 0.2426, 0.2436, 0.2446, 0.2456, 0.2466, 0.2476", \
                        "0.2516, 0.2526, 0.2536, 0.2546, 0.2556, 0.2566, 0.2576", \
                        "0.2616, 0.2626, 0.2636, 0.2646, 0.2656, 0.2666, 0.2676");
                }
            }
        }
    }
}
