library ("specify_small") {
    /* Entry (r, c) of each table is base + r/100 + c/1000 + 0.0006, so row 4, column 4 holds base + 0.0446. */
    /* Entry (r, c), counted from 0, of the setup of A is 0.1 + r/100 + c/1000, and of B 0.2 + r/100 + c/1000. The slew 0.1224740 ns is entry (2, 1) of A and (1, 2) of B, within 1 ppm. */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_temperature : 27.000000000;
    nom_voltage : 1.8000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("otkeep_dand2_1") {
        area : 10.010000000;
        pin ("A") {
            capacitance : 0.0015000000;
            clock : "false";
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.1224741000, 1.5000000000");
                    index_2("0.0100000000, 0.1224740000, 1.5000000000");
                    values("0.1000000000, 0.1010000000, 0.1020000000", \
                           "0.1100000000, 0.1110000000, 0.1120000000", \
                           "0.1200000000, 0.1210000000, 0.1220000000", \
                           "0.1300000000, 0.1310000000, 0.1320000000");
                }
            }
        }
        pin ("B") {
            capacitance : 0.0015000000;
            clock : "false";
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1224739000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1224740000, 1.5000000000");
                    values("0.2000000000, 0.2010000000, 0.2020000000, 0.2030000000", \
                           "0.2100000000, 0.2110000000, 0.2120000000, 0.2130000000", \
                           "0.2200000000, 0.2210000000, 0.2220000000, 0.2230000000");
                }
            }
        }
        pin ("CLK") {
            capacitance : 0.0015000000;
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3100000000, 0.3500000000, 0.4200000000");
                }
                related_pin : "CLK";
                timing_type : "min_pulse_width";
            }
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&A&B)";
            max_capacitance : 0.1583960000;
            timing () {
                related_pin : "CLK";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.1116000000, 0.1126000000, 0.1136000000, 0.1146000000, 0.1156000000, 0.1166000000, 0.1176000000", \
                           "0.1216000000, 0.1226000000, 0.1236000000, 0.1246000000, 0.1256000000, 0.1266000000, 0.1276000000", \
                           "0.1316000000, 0.1326000000, 0.1336000000, 0.1346000000, 0.1356000000, 0.1366000000, 0.1376000000", \
                           "0.1416000000, 0.1426000000, 0.1436000000, 0.1446000000, 0.1456000000, 0.1466000000, 0.1476000000", \
                           "0.1516000000, 0.1526000000, 0.1536000000, 0.1546000000, 0.1556000000, 0.1566000000, 0.1576000000", \
                           "0.1616000000, 0.1626000000, 0.1636000000, 0.1646000000, 0.1656000000, 0.1666000000, 0.1676000000", \
                           "0.1716000000, 0.1726000000, 0.1736000000, 0.1746000000, 0.1756000000, 0.1766000000, 0.1776000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.2116000000, 0.2126000000, 0.2136000000, 0.2146000000, 0.2156000000, 0.2166000000, 0.2176000000", \
                           "0.2216000000, 0.2226000000, 0.2236000000, 0.2246000000, 0.2256000000, 0.2266000000, 0.2276000000", \
                           "0.2316000000, 0.2326000000, 0.2336000000, 0.2346000000, 0.2356000000, 0.2366000000, 0.2376000000", \
                           "0.2416000000, 0.2426000000, 0.2436000000, 0.2446000000, 0.2456000000, 0.2466000000, 0.2476000000", \
                           "0.2516000000, 0.2526000000, 0.2536000000, 0.2546000000, 0.2556000000, 0.2566000000, 0.2576000000", \
                           "0.2616000000, 0.2626000000, 0.2636000000, 0.2646000000, 0.2656000000, 0.2666000000, 0.2676000000", \
                           "0.2716000000, 0.2726000000, 0.2736000000, 0.2746000000, 0.2756000000, 0.2766000000, 0.2776000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.8116000000, 0.8126000000, 0.8136000000, 0.8146000000, 0.8156000000, 0.8166000000, 0.8176000000", \
                           "0.8216000000, 0.8226000000, 0.8236000000, 0.8246000000, 0.8256000000, 0.8266000000, 0.8276000000", \
                           "0.8316000000, 0.8326000000, 0.8336000000, 0.8346000000, 0.8356000000, 0.8366000000, 0.8376000000", \
                           "0.8416000000, 0.8426000000, 0.8436000000, 0.8446000000, 0.8456000000, 0.8466000000, 0.8476000000", \
                           "0.8516000000, 0.8526000000, 0.8536000000, 0.8546000000, 0.8556000000, 0.8566000000, 0.8576000000", \
                           "0.8616000000, 0.8626000000, 0.8636000000, 0.8646000000, 0.8656000000, 0.8666000000, 0.8676000000", \
                           "0.8716000000, 0.8726000000, 0.8736000000, 0.8746000000, 0.8756000000, 0.8766000000, 0.8776000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.7116000000, 0.7126000000, 0.7136000000, 0.7146000000, 0.7156000000, 0.7166000000, 0.7176000000", \
                           "0.7216000000, 0.7226000000, 0.7236000000, 0.7246000000, 0.7256000000, 0.7266000000, 0.7276000000", \
                           "0.7316000000, 0.7326000000, 0.7336000000, 0.7346000000, 0.7356000000, 0.7366000000, 0.7376000000", \
                           "0.7416000000, 0.7426000000, 0.7436000000, 0.7446000000, 0.7456000000, 0.7466000000, 0.7476000000", \
                           "0.7516000000, 0.7526000000, 0.7536000000, 0.7546000000, 0.7556000000, 0.7566000000, 0.7576000000", \
                           "0.7616000000, 0.7626000000, 0.7636000000, 0.7646000000, 0.7656000000, 0.7666000000, 0.7676000000", \
                           "0.7716000000, 0.7726000000, 0.7736000000, 0.7746000000, 0.7756000000, 0.7766000000, 0.7776000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.3116000000, 0.3126000000, 0.3136000000, 0.3146000000, 0.3156000000, 0.3166000000, 0.3176000000", \
                           "0.3216000000, 0.3226000000, 0.3236000000, 0.3246000000, 0.3256000000, 0.3266000000, 0.3276000000", \
                           "0.3316000000, 0.3326000000, 0.3336000000, 0.3346000000, 0.3356000000, 0.3366000000, 0.3376000000", \
                           "0.3416000000, 0.3426000000, 0.3436000000, 0.3446000000, 0.3456000000, 0.3466000000, 0.3476000000", \
                           "0.3516000000, 0.3526000000, 0.3536000000, 0.3546000000, 0.3556000000, 0.3566000000, 0.3576000000", \
                           "0.3616000000, 0.3626000000, 0.3636000000, 0.3646000000, 0.3656000000, 0.3666000000, 0.3676000000", \
                           "0.3716000000, 0.3726000000, 0.3736000000, 0.3746000000, 0.3756000000, 0.3766000000, 0.3776000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.7116000000, 0.7126000000, 0.7136000000, 0.7146000000, 0.7156000000, 0.7166000000, 0.7176000000", \
                           "0.7216000000, 0.7226000000, 0.7236000000, 0.7246000000, 0.7256000000, 0.7266000000, 0.7276000000", \
                           "0.7316000000, 0.7326000000, 0.7336000000, 0.7346000000, 0.7356000000, 0.7366000000, 0.7376000000", \
                           "0.7416000000, 0.7426000000, 0.7436000000, 0.7446000000, 0.7456000000, 0.7466000000, 0.7476000000", \
                           "0.7516000000, 0.7526000000, 0.7536000000, 0.7546000000, 0.7556000000, 0.7566000000, 0.7576000000", \
                           "0.7616000000, 0.7626000000, 0.7636000000, 0.7646000000, 0.7656000000, 0.7666000000, 0.7676000000", \
                           "0.7716000000, 0.7726000000, 0.7736000000, 0.7746000000, 0.7756000000, 0.7766000000, 0.7776000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.4116000000, 0.4126000000, 0.4136000000, 0.4146000000, 0.4156000000, 0.4166000000, 0.4176000000", \
                           "0.4216000000, 0.4226000000, 0.4236000000, 0.4246000000, 0.4256000000, 0.4266000000, 0.4276000000", \
                           "0.4316000000, 0.4326000000, 0.4336000000, 0.4346000000, 0.4356000000, 0.4366000000, 0.4376000000", \
                           "0.4416000000, 0.4426000000, 0.4436000000, 0.4446000000, 0.4456000000, 0.4466000000, 0.4476000000", \
                           "0.4516000000, 0.4526000000, 0.4536000000, 0.4546000000, 0.4556000000, 0.4566000000, 0.4576000000", \
                           "0.4616000000, 0.4626000000, 0.4636000000, 0.4646000000, 0.4656000000, 0.4666000000, 0.4676000000", \
                           "0.4716000000, 0.4726000000, 0.4736000000, 0.4746000000, 0.4756000000, 0.4766000000, 0.4776000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.7116000000, 0.7126000000, 0.7136000000, 0.7146000000, 0.7156000000, 0.7166000000, 0.7176000000", \
                           "0.7216000000, 0.7226000000, 0.7236000000, 0.7246000000, 0.7256000000, 0.7266000000, 0.7276000000", \
                           "0.7316000000, 0.7326000000, 0.7336000000, 0.7346000000, 0.7356000000, 0.7366000000, 0.7376000000", \
                           "0.7416000000, 0.7426000000, 0.7436000000, 0.7446000000, 0.7456000000, 0.7466000000, 0.7476000000", \
                           "0.7516000000, 0.7526000000, 0.7536000000, 0.7546000000, 0.7556000000, 0.7566000000, 0.7576000000", \
                           "0.7616000000, 0.7626000000, 0.7636000000, 0.7646000000, 0.7656000000, 0.7666000000, 0.7676000000", \
                           "0.7716000000, 0.7726000000, 0.7736000000, 0.7746000000, 0.7756000000, 0.7766000000, 0.7776000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("otkeep_ckdrv_4") {
        area : 10.010000000;
        pin ("A") {
            capacitance : 0.0015000000;
            clock : "false";
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0716000000, 0.0726000000, 0.0736000000, 0.0746000000, 0.0756000000, 0.0766000000, 0.0776000000", \
                           "0.0816000000, 0.0826000000, 0.0836000000, 0.0846000000, 0.0856000000, 0.0866000000, 0.0876000000", \
                           "0.0916000000, 0.0926000000, 0.0936000000, 0.0946000000, 0.0956000000, 0.0966000000, 0.0976000000", \
                           "0.1016000000, 0.1026000000, 0.1036000000, 0.1046000000, 0.1056000000, 0.1066000000, 0.1076000000", \
                           "0.1116000000, 0.1126000000, 0.1136000000, 0.1146000000, 0.1156000000, 0.1166000000, 0.1176000000", \
                           "0.1216000000, 0.1226000000, 0.1236000000, 0.1246000000, 0.1256000000, 0.1266000000, 0.1276000000", \
                           "0.1316000000, 0.1326000000, 0.1336000000, 0.1346000000, 0.1356000000, 0.1366000000, 0.1376000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.0616000000, 0.0626000000, 0.0636000000, 0.0646000000, 0.0656000000, 0.0666000000, 0.0676000000", \
                           "0.0716000000, 0.0726000000, 0.0736000000, 0.0746000000, 0.0756000000, 0.0766000000, 0.0776000000", \
                           "0.0816000000, 0.0826000000, 0.0836000000, 0.0846000000, 0.0856000000, 0.0866000000, 0.0876000000", \
                           "0.0916000000, 0.0926000000, 0.0936000000, 0.0946000000, 0.0956000000, 0.0966000000, 0.0976000000", \
                           "0.1016000000, 0.1026000000, 0.1036000000, 0.1046000000, 0.1056000000, 0.1066000000, 0.1076000000", \
                           "0.1116000000, 0.1126000000, 0.1136000000, 0.1146000000, 0.1156000000, 0.1166000000, 0.1176000000", \
                           "0.1216000000, 0.1226000000, 0.1236000000, 0.1246000000, 0.1256000000, 0.1266000000, 0.1276000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.8116000000, 0.8126000000, 0.8136000000, 0.8146000000, 0.8156000000, 0.8166000000, 0.8176000000", \
                           "0.8216000000, 0.8226000000, 0.8236000000, 0.8246000000, 0.8256000000, 0.8266000000, 0.8276000000", \
                           "0.8316000000, 0.8326000000, 0.8336000000, 0.8346000000, 0.8356000000, 0.8366000000, 0.8376000000", \
                           "0.8416000000, 0.8426000000, 0.8436000000, 0.8446000000, 0.8456000000, 0.8466000000, 0.8476000000", \
                           "0.8516000000, 0.8526000000, 0.8536000000, 0.8546000000, 0.8556000000, 0.8566000000, 0.8576000000", \
                           "0.8616000000, 0.8626000000, 0.8636000000, 0.8646000000, 0.8656000000, 0.8666000000, 0.8676000000", \
                           "0.8716000000, 0.8726000000, 0.8736000000, 0.8746000000, 0.8756000000, 0.8766000000, 0.8776000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values("0.7116000000, 0.7126000000, 0.7136000000, 0.7146000000, 0.7156000000, 0.7166000000, 0.7176000000", \
                           "0.7216000000, 0.7226000000, 0.7236000000, 0.7246000000, 0.7256000000, 0.7266000000, 0.7276000000", \
                           "0.7316000000, 0.7326000000, 0.7336000000, 0.7346000000, 0.7356000000, 0.7366000000, 0.7376000000", \
                           "0.7416000000, 0.7426000000, 0.7436000000, 0.7446000000, 0.7456000000, 0.7466000000, 0.7476000000", \
                           "0.7516000000, 0.7526000000, 0.7536000000, 0.7546000000, 0.7556000000, 0.7566000000, 0.7576000000", \
                           "0.7616000000, 0.7626000000, 0.7636000000, 0.7646000000, 0.7656000000, 0.7666000000, 0.7676000000", \
                           "0.7716000000, 0.7726000000, 0.7736000000, 0.7746000000, 0.7756000000, 0.7766000000, 0.7776000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
