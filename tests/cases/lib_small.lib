/* Liberty written by Usfx (lib/usfx/liberty.tcl). Units: ns, pF, V, mA, kohm, nW. */
library ("usfx_small_tt_025C_1v80") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50.0000000;
    input_threshold_pct_fall : 50.0000000;
    output_threshold_pct_rise : 50.0000000;
    output_threshold_pct_fall : 50.0000000;
    slew_lower_threshold_pct_rise : 20.0000000;
    slew_lower_threshold_pct_fall : 20.0000000;
    slew_upper_threshold_pct_rise : 80.0000000;
    slew_upper_threshold_pct_fall : 80.0000000;
    slew_derate_from_library : 1.0000000;
    default_max_transition : 1.5000000;
    nom_process : 1.0000000;
    nom_voltage : 1.8000000;
    nom_temperature : 25.0000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000;
        voltage : 1.8000000;
        temperature : 25.0000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("constraint_template_2x2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("delay_template_2x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("delay_template_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("usfx_isobufsrc_1") {
        area : 8.7584000;
        pin ("A") {
            direction : input;
            capacitance : 0.0016200;
            rise_capacitance : 0.0016800;
            fall_capacitance : 0.0015600;
            max_transition : 1.5000000;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0017100;
            rise_capacitance : 0.0017500;
            fall_capacitance : 0.0016700;
            max_transition : 1.5000000;
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.1205000;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0612000, 0.0804000, 0.1409000", \
                        "0.0753000, 0.0948000, 0.1551000", \
                        "0.1217000, 0.1420000, 0.2036000");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0214000, 0.0458000, 0.1302000", \
                        "0.0240000, 0.0471000, 0.1310000", \
                        "0.0416000, 0.0603000, 0.1368000");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0825000, 0.0971000, 0.1382000", \
                        "0.0989000, 0.1136000, 0.1547000", \
                        "0.1603000, 0.1765000, 0.2190000");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0187000, 0.0329000, 0.0835000", \
                        "0.0212000, 0.0348000, 0.0849000", \
                        "0.0364000, 0.0475000, 0.0923000");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0550000, 0.0741000, 0.1346000", \
                        "0.0682000, 0.0875000, 0.1480000", \
                        "0.1109000, 0.1313000, 0.1928000");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0209000, 0.0451000, 0.1297000", \
                        "0.0231000, 0.0465000, 0.1304000", \
                        "0.0398000, 0.0589000, 0.1359000");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0304000, 0.0448000, 0.0861000", \
                        "0.0417000, 0.0563000, 0.0975000", \
                        "0.0832000, 0.0990000, 0.1414000");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0142000, 0.0286000, 0.0801000", \
                        "0.0185000, 0.0317000, 0.0819000", \
                        "0.0340000, 0.0446000, 0.0897000");
                }
            }
        }
    }
    cell ("usfx_inv_1") {
        area : 3.7536000;
        pin ("A") {
            direction : input;
            capacitance : 0.0023800;
            rise_capacitance : 0.0024500;
            fall_capacitance : 0.0023100;
            max_transition : 1.5000000;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.1400000;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_2x3") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0253000, 0.0487000, 0.1315000", \
                        "0.0702000, 0.0984000, 0.1820000");
                }
                rise_transition ("delay_template_2x3") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0305000, 0.0712000, 0.2284000", \
                        "0.0887000, 0.1125000, 0.2413000");
                }
                cell_fall ("delay_template_2x3") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0181000, 0.0326000, 0.0829000", \
                        "0.0528000, 0.0713000, 0.1246000");
                }
                fall_transition ("delay_template_2x3") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0168000, 0.0380000, 0.1179000", \
                        "0.0674000, 0.0801000, 0.1312000");
                }
            }
        }
    }
    cell ("usfx_buf_1") {
        area : 3.7536000;
        pin ("A") {
            direction : input;
            capacitance : 0.0017500;
            rise_capacitance : 0.0018000;
            fall_capacitance : 0.0017000;
            max_transition : 1.5000000;
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 0.1300000;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0524000, 0.0719000, 0.1320000", \
                        "0.0648000, 0.0841000, 0.1445000", \
                        "0.1042000, 0.1240000, 0.1853000");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0208000, 0.0450000, 0.1295000", \
                        "0.0229000, 0.0463000, 0.1302000", \
                        "0.0387000, 0.0578000, 0.1351000");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0601000, 0.0753000, 0.1168000", \
                        "0.0746000, 0.0899000, 0.1312000", \
                        "0.1265000, 0.1424000, 0.1849000");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0175000, 0.0318000, 0.0827000", \
                        "0.0196000, 0.0334000, 0.0838000", \
                        "0.0331000, 0.0440000, 0.0906000");
                }
            }
        }
    }
    cell ("usfx_inputisolatch_1") {
        area : 13.7632000;
        latch ("IQ","IQ_N") {
            enable : "SLEEP_B";
            data_in : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0016200;
            rise_capacitance : 0.0016800;
            fall_capacitance : 0.0015600;
            max_transition : 1.5000000;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                rise_constraint ("constraint_template_2x2") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0100000, 0.5000000");
                    values ("0.0450000, 0.0802000", \
                        "0.0301000, 0.0624000");
                }
                fall_constraint ("constraint_template_2x2") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0100000, 0.5000000");
                    values ("0.0603000, 0.0955000", \
                        "0.0418000, 0.0770000");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                rise_constraint ("constraint_template_2x2") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0100000, 0.5000000");
                    values ("-0.0302000, -0.0558000", \
                        "-0.0124000, -0.0401000");
                }
                fall_constraint ("constraint_template_2x2") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0100000, 0.5000000");
                    values ("-0.0356000, -0.0620000", \
                        "-0.0183000, -0.0477000");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : input;
            clock : true;
            capacitance : 0.0016500;
            rise_capacitance : 0.0016800;
            fall_capacitance : 0.0015700;
            max_transition : 1.5000000;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1620000;
            max_transition : 1.5000000;
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.2501000, 0.2706000, 0.3302000", \
                        "0.2628000, 0.2835000, 0.3431000", \
                        "0.3014000, 0.3220000, 0.3817000");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0246000, 0.0481000, 0.1319000", \
                        "0.0250000, 0.0484000, 0.1320000", \
                        "0.0273000, 0.0498000, 0.1326000");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.2807000, 0.2960000, 0.3374000", \
                        "0.2942000, 0.3096000, 0.3510000", \
                        "0.3355000, 0.3511000, 0.3928000");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0203000, 0.0341000, 0.0842000", \
                        "0.0206000, 0.0343000, 0.0844000", \
                        "0.0221000, 0.0354000, 0.0850000");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.3005000, 0.3210000, 0.3806000", \
                        "0.3102000, 0.3308000, 0.3904000", \
                        "0.3459000, 0.3663000, 0.4260000");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0249000, 0.0482000, 0.1319000", \
                        "0.0252000, 0.0485000, 0.1321000", \
                        "0.0270000, 0.0496000, 0.1325000");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.3208000, 0.3362000, 0.3775000", \
                        "0.3310000, 0.3465000, 0.3879000", \
                        "0.3684000, 0.3839000, 0.4252000");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0205000, 0.0342000, 0.0843000", \
                        "0.0208000, 0.0344000, 0.0845000", \
                        "0.0220000, 0.0353000, 0.0849000");
                }
            }
        }
    }
}
