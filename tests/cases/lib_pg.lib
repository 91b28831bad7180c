/* Liberty written by Usfx (lib/usfx/liberty.tcl). Units: ns, pF, V, mA, kohm, nW. */
library ("usfx_pg_tt_025C_1v80") {
    define(violation_delay_degrade_pct, timing, string);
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
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("KAPWR", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VNB", 0.0000000);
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
    lu_table_template ("constraint_template_3") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    lu_table_template ("delay_template_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("usfx_clkbufkapwr_1") {
        area : 3.7536000;
        cell_leakage_power : 0.0011810;
        leakage_power () {
            value : 0.0011810;
            when : "A";
        }
        leakage_power () {
            value : 0.0011812;
            when : "!A";
        }
        pg_pin ("KAPWR") {
            pg_type : backup_power;
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0021000;
            rise_capacitance : 0.0021800;
            fall_capacitance : 0.0020100;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 0.1309000;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0581000, 0.0776000, 0.1383000", \
                        "0.0709000, 0.0902000, 0.1510000", \
                        "0.1124000, 0.1328000, 0.1941000");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0201000, 0.0443000, 0.1289000", \
                        "0.0224000, 0.0458000, 0.1296000", \
                        "0.0379000, 0.0568000, 0.1344000");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0662000, 0.0810000, 0.1224000", \
                        "0.0805000, 0.0953000, 0.1369000", \
                        "0.1317000, 0.1472000, 0.1896000");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0100000, 0.1000000, 0.5000000");
                    index_2 ("0.0010000, 0.0050000, 0.0200000");
                    values ("0.0169000, 0.0312000, 0.0820000", \
                        "0.0190000, 0.0328000, 0.0831000", \
                        "0.0322000, 0.0433000, 0.0898000");
                }
            }
        }
    }
    cell ("usfx_inputisolatch_1") {
        area : 13.7632000;
        cell_leakage_power : 0.0069482;
        leakage_power () {
            value : 0.0040774;
            when : "D&SLEEP_B&Q";
        }
        leakage_power () {
            value : 0.0101694;
            when : "!D&!SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0102055;
            when : "!D&SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0032340;
            when : "D&!SLEEP_B&Q";
        }
        leakage_power () {
            value : 0.0105234;
            when : "D&!SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0034794;
            when : "!D&!SLEEP_B&Q";
        }
        latch ("IQ","IQ_N") {
            enable : "SLEEP_B";
            data_in : "D";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0016200;
            rise_capacitance : 0.0016800;
            fall_capacitance : 0.0015600;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                violation_delay_degrade_pct : 10.0000000;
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
                violation_delay_degrade_pct : 10.0000000;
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
            rise_capacitance : 0.0017300;
            fall_capacitance : 0.0015700;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10.0000000;
                rise_constraint ("constraint_template_3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.3115000, 0.8333000, 2.5000000");
                }
                fall_constraint ("constraint_template_3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.2050000, 0.6104000, 1.8302000");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1620000;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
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
    cell ("usfx_bleeder_1") {
        area : 7.5072000;
        cell_leakage_power : 50932.8600000;
        leakage_power () {
            value : 101865.7100000;
            when : "SHORT";
        }
        leakage_power () {
            value : 0.0000158;
            when : "!SHORT";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("SHORT") {
            direction : input;
            capacitance : 0.0021900;
            rise_capacitance : 0.0021400;
            fall_capacitance : 0.0022300;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
