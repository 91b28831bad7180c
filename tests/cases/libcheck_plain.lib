/* tests/cases/libcheck_plain.lib: written once by an earlier tests/flow-libcheck.test from its own
   ngspice runs on the kit's plain netlist, tt, 25 C, 1.8 V. A reader fixture: not a characterisation. */
library ("libcheck_plain_tt_025C_1v80") {
    define(violation_delay_degrade_pct, timing, string);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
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
    lu_table_template ("delay_template_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("constraint_template_2x2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("constraint_template_2") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.2560000;
        cell_leakage_power : 0.0035866;
        leakage_power () {
            value : 0.0027968;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0027952;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0045132;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0042414;
            when : "A&SLEEP";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0010272;
            rise_capacitance : 0.0010859;
            fall_capacitance : 0.0009686;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0019234;
            rise_capacitance : 0.0020126;
            fall_capacitance : 0.0018343;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.0711080;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0027414, 0.0824074");
                    values ("0.0949315, 1.3039380", \
                        "0.1518352, 1.3624490");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0027414, 0.0824074");
                    values ("0.0798575, 1.7345690", \
                        "0.0817363, 1.7345690");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0027414, 0.0824074");
                    values ("0.0926628, 0.3573399", \
                        "0.3167143, 0.5923146");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0027414, 0.0824074");
                    values ("0.0250279, 0.3547647", \
                        "0.0397927, 0.3562896");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0027414, 0.0824074");
                    values ("0.0887886, 1.2976640", \
                        "0.2748588, 1.5387960");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0027414, 0.0824074");
                    values ("0.0798641, 1.7345690", \
                        "0.1455567, 1.7345690");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0027414, 0.0824074");
                    values ("0.0271630, 0.2849211", \
                        "0.0873655, 0.5262545");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0027414, 0.0824074");
                    values ("0.0189256, 0.3551472", \
                        "0.1023127, 0.4043693");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000;
        cell_leakage_power : 0.0027025;
        leakage_power () {
            value : 0.0000723;
            when : "!A";
        }
        leakage_power () {
            value : 0.0053328;
            when : "A";
        }
        pg_pin ("KAPWR") {
            pg_type : backup_power;
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0024272;
            rise_capacitance : 0.0024487;
            fall_capacitance : 0.0024057;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.0263562;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0036302, 0.0263562");
                    values ("0.0337195, 0.1334696", \
                        "0.1834096, 0.4049864");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0036302, 0.0263562");
                    values ("0.0270269, 0.1682384", \
                        "0.1219794, 0.2547333");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0036302, 0.0263562");
                    values ("0.0373022, 0.1555458", \
                        "0.1205557, 0.3670986");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0036302, 0.0263562");
                    values ("0.0287479, 0.1824935", \
                        "0.1223645, 0.2794270");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000;
        cell_leakage_power : 0.0077968;
        leakage_power () {
            value : 0.0082437;
            when : "!D&!Q&!SLEEP_B";
        }
        leakage_power () {
            value : 0.0073517;
            when : "!D&Q&!SLEEP_B";
        }
        leakage_power () {
            value : 0.0082300;
            when : "!D&!Q&SLEEP_B";
        }
        leakage_power () {
            value : 0.0082923;
            when : "D&!Q&!SLEEP_B";
        }
        leakage_power () {
            value : 0.0073512;
            when : "D&Q&!SLEEP_B";
        }
        leakage_power () {
            value : 0.0073118;
            when : "D&Q&SLEEP_B";
        }
        latch ("IQ","IQ_N") {
            enable : "SLEEP_B";
            data_in : "D";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0012042;
            rise_capacitance : 0.0012389;
            fall_capacitance : 0.0011696;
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
                    values ("0.0173442, 0.1209320", \
                        "-0.1450958, -0.0538737");
                }
                fall_constraint ("constraint_template_2x2") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0100000, 0.5000000");
                    values ("0.1863393, 0.3389145", \
                        "0.0999298, 0.2475586");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10.0000000;
                rise_constraint ("constraint_template_2x2") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0100000, 0.5000000");
                    values ("-0.0010722, -0.1023575", \
                        "0.1587585, 0.0706380");
                }
                fall_constraint ("constraint_template_2x2") {
                    index_1 ("0.0100000, 0.5000000");
                    index_2 ("0.0100000, 0.5000000");
                    values ("-0.1495066, -0.3075241", \
                        "-0.0513199, -0.2041016");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : input;
            clock : true;
            capacitance : 0.0011741;
            rise_capacitance : 0.0012310;
            fall_capacitance : 0.0011171;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10.0000000;
                rise_constraint ("constraint_template_2") {
                    index_1 ("0.0100000, 0.5000000");
                    values ("0.1806681, 0.8333333");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.0235923;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0013104, 0.0235923");
                    values ("0.1028280, 0.2786789", \
                        "0.2174162, 0.3996487");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0013104, 0.0235923");
                    values ("0.0297298, 0.2558921", \
                        "0.0389497, 0.2574112");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0013104, 0.0235923");
                    values ("0.2292322, 0.3615017", \
                        "0.4262077, 0.5639990");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0013104, 0.0235923");
                    values ("0.0440002, 0.1350157", \
                        "0.0490511, 0.1379295");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0013104, 0.0235923");
                    values ("0.1492550, 0.3249597", \
                        "0.2146834, 0.3904113");
                }
                rise_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0013104, 0.0235923");
                    values ("0.0297009, 0.2559003", \
                        "0.0297058, 0.2558935");
                }
                cell_fall ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0013104, 0.0235923");
                    values ("0.2223919, 0.3547796", \
                        "0.2900208, 0.4223956");
                }
                fall_transition ("delay_template_2x2") {
                    index_1 ("0.0230506, 0.6507428");
                    index_2 ("0.0013104, 0.0235923");
                    values ("0.0439935, 0.1349979", \
                        "0.0440961, 0.1350835");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_bleeder_1") {
        area : 7.5072000;
        cell_leakage_power : 47313.5000212;
        leakage_power () {
            value : 0.0000424;
            when : "!SHORT";
        }
        leakage_power () {
            value : 94627.0000000;
            when : "SHORT";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("SHORT") {
            direction : input;
            capacitance : 0.0017283;
            rise_capacitance : 0.0018188;
            fall_capacitance : 0.0016378;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
