/* Liberty written by Usfx (lib/usfx/liberty.tcl). Units: ns, pF, V, mA, kohm, nW. */
library ("usfx_sky130_fd_sc_hd__tt_025C_1v80") {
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
    voltage_map ("KAPWR", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VNB", 0.0000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VPWR", 1.8000000);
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
    lu_table_template ("constraint_template_1") {
        variable_1 : related_pin_transition;
        index_1 ("1");
    }
    lu_table_template ("constraint_template_1x1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1");
        index_2 ("1");
    }
    lu_table_template ("delay_template_4x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000;
        cell_leakage_power : 0.0061876;
        leakage_power () {
            value : 0.0028051;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0067654;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0083642;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0068155;
            when : "A&SLEEP";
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
            capacitance : 0.0017014;
            rise_capacitance : 0.0018042;
            fall_capacitance : 0.0015986;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0016755;
            rise_capacitance : 0.0017970;
            fall_capacitance : 0.0015540;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.1413330;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.1187280, 0.2756007, 1.3434846", \
                        "0.1446752, 0.3015380, 1.3700918", \
                        "0.2172713, 0.3762143, 1.4459420", \
                        "0.2504060, 0.4132233, 1.4834516");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.0566579, 0.2715442, 1.7929801", \
                        "0.0568421, 0.2715460, 1.7929984", \
                        "0.0637888, 0.2732685, 1.7929933", \
                        "0.0768560, 0.2753025, 1.7940007");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.1495311, 0.2304224, 0.6984413", \
                        "0.1938399, 0.2749264, 0.7431777", \
                        "0.4116043, 0.4994069, 0.9689830", \
                        "0.6444145, 0.7479965, 1.2222801");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.0381273, 0.1198826, 0.7256203", \
                        "0.0381762, 0.1198943, 0.7256320", \
                        "0.0491163, 0.1256491, 0.7257679", \
                        "0.0693652, 0.1404109, 0.7284267");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.1969131, 0.3537875, 1.4223015", \
                        "0.2414868, 0.3985665, 1.4672908", \
                        "0.4332769, 0.5905269, 1.6595544", \
                        "0.6349432, 0.7927217, 1.8619757");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.0569874, 0.2715799, 1.7929907", \
                        "0.0569934, 0.2715826, 1.7929846", \
                        "0.0577555, 0.2717929, 1.7929926", \
                        "0.0591859, 0.2722852, 1.7930174");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.1618116, 0.2420601, 0.7095845", \
                        "0.1894622, 0.2698401, 0.7376405", \
                        "0.2355501, 0.3160890, 0.7839816", \
                        "0.2411288, 0.3219464, 0.7899183");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.0369614, 0.1191249, 0.7252958", \
                        "0.0369710, 0.1191067, 0.7252991", \
                        "0.0372693, 0.1192317, 0.7253222", \
                        "0.0377659, 0.1195037, 0.7253077");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000;
        cell_leakage_power : 0.0029206;
        leakage_power () {
            value : 0.0028174;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0003535;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0042574;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0042541;
            when : "A&SLEEP";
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
            capacitance : 0.0014494;
            rise_capacitance : 0.0016009;
            fall_capacitance : 0.0012980;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0014795;
            rise_capacitance : 0.0016064;
            fall_capacitance : 0.0013527;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A|SLEEP)";
            max_capacitance : 0.1412200;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0876006, 0.2397499, 1.2773870", \
                        "0.1202541, 0.2727741, 1.3110418", \
                        "0.1818917, 0.3344400, 1.3735199", \
                        "0.1974679, 0.3522181, 1.3911203");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0543298, 0.2679784, 1.7462392", \
                        "0.0548374, 0.2679806, 1.7462548", \
                        "0.0617800, 0.2691306, 1.7462501", \
                        "0.0768432, 0.2705884, 1.7470703");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.2243649, 0.3226246, 0.7886100", \
                        "0.2610522, 0.3593683, 0.8254237", \
                        "0.4774995, 0.5801205, 1.0473091", \
                        "0.7220841, 0.8405427, 1.3171416");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0563585, 0.1404186, 0.7136826", \
                        "0.0563770, 0.1404090, 0.7136761", \
                        "0.0648386, 0.1450334, 0.7138922", \
                        "0.0880733, 0.1632445, 0.7193966");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0913600, 0.2436618, 1.2814290", \
                        "0.1255198, 0.2781087, 1.3165732", \
                        "0.1955229, 0.3481411, 1.3874199", \
                        "0.2198491, 0.3740383, 1.4133011");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0545666, 0.2681134, 1.7463429", \
                        "0.0548996, 0.2681203, 1.7463714", \
                        "0.0609305, 0.2692459, 1.7463961", \
                        "0.0740226, 0.2704703, 1.7472237");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.2423613, 0.3406785, 0.8066342", \
                        "0.2774278, 0.3757718, 0.8418120", \
                        "0.4574851, 0.5604462, 1.0279388", \
                        "0.6739713, 0.7893406, 1.2671289");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0563578, 0.1404136, 0.7136769", \
                        "0.0563689, 0.1404156, 0.7136850", \
                        "0.0627581, 0.1450807, 0.7139185", \
                        "0.0778126, 0.1602446, 0.7190432");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.2560000;
        cell_leakage_power : 0.0035394;
        leakage_power () {
            value : 0.0027629;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0027558;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0044608;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0041780;
            when : "A&SLEEP";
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
            capacitance : 0.0014992;
            rise_capacitance : 0.0015970;
            fall_capacitance : 0.0014013;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0022781;
            rise_capacitance : 0.0023834;
            fall_capacitance : 0.0021728;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.0694110;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1217063, 0.3112885, 1.3314010", \
                        "0.1511314, 0.3409696, 1.3628112", \
                        "0.2047220, 0.3932988, 1.4161443", \
                        "0.2167607, 0.4034374, 1.4258474");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1007004, 0.3562934, 1.7553722", \
                        "0.1007370, 0.3562914, 1.7553946", \
                        "0.1028991, 0.3572124, 1.7553918", \
                        "0.1103335, 0.3579042, 1.7560478");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1256825, 0.1759920, 0.3954659", \
                        "0.1705083, 0.2209177, 0.4407933", \
                        "0.3727677, 0.4306107, 0.6536491", \
                        "0.5831259, 0.6547147, 0.8846518");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0347770, 0.0835625, 0.3608447", \
                        "0.0349017, 0.0836053, 0.3608468", \
                        "0.0491567, 0.0931137, 0.3623811", \
                        "0.0701628, 0.1126847, 0.3680165");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1064210, 0.2948323, 1.3146685", \
                        "0.1449742, 0.3331290, 1.3550642", \
                        "0.3045689, 0.5331571, 1.5565857", \
                        "0.4772962, 0.8034886, 1.8821172");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1007076, 0.3562864, 1.7553959", \
                        "0.1013992, 0.3562897, 1.7553866", \
                        "0.1630510, 0.3808655, 1.7553913", \
                        "0.2569905, 0.4924783, 1.7617375");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0308833, 0.0715851, 0.2883365", \
                        "0.0611367, 0.1096230, 0.3264511", \
                        "0.1037036, 0.2235750, 0.5300624", \
                        "0.0976994, 0.2886238, 0.7712448");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0232521, 0.0751825, 0.3596851", \
                        "0.0407527, 0.0811664, 0.3596380", \
                        "0.1119753, 0.1878186, 0.4078230", \
                        "0.1923993, 0.3121822, 0.6076445");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        area : 23.7728000;
        cell_leakage_power : 0.0147922;
        leakage_power () {
            value : 0.0014078;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0220095;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0086823;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0270692;
            when : "A&SLEEP";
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
            capacitance : 0.0044890;
            rise_capacitance : 0.0047196;
            fall_capacitance : 0.0042585;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0178246;
            rise_capacitance : 0.0190222;
            fall_capacitance : 0.0166270;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.4202370;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.1198679, 0.1986173, 0.9125020", \
                        "0.1566342, 0.2350390, 0.9494436", \
                        "0.2503459, 0.3299999, 1.0442418", \
                        "0.2969809, 0.3814141, 1.0951027");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0493724, 0.1521287, 1.1272208", \
                        "0.0494540, 0.1522157, 1.1272380", \
                        "0.0546422, 0.1538524, 1.1272710", \
                        "0.0657791, 0.1587717, 1.1275988");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.1354118, 0.1623061, 0.3245723", \
                        "0.1802240, 0.2071489, 0.3698741", \
                        "0.3916328, 0.4237922, 0.5918845", \
                        "0.6139390, 0.6560464, 0.8403101");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0297859, 0.0523418, 0.2409180", \
                        "0.0298383, 0.0523630, 0.2408822", \
                        "0.0423020, 0.0643177, 0.2436366", \
                        "0.0622212, 0.0889113, 0.2550030");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0501332, 0.1292663, 0.8430060", \
                        "0.0903352, 0.1679167, 0.8834020", \
                        "0.2149874, 0.3652283, 1.1055009", \
                        "0.3515962, 0.5737588, 1.4717324");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0473516, 0.1519538, 1.1272387", \
                        "0.0570093, 0.1514868, 1.1272308", \
                        "0.1277253, 0.2375982, 1.1272361", \
                        "0.1983792, 0.3628571, 1.1730659");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0192909, 0.0360354, 0.1868915", \
                        "0.0341160, 0.0677352, 0.2251429", \
                        "0.0298907, 0.1157960, 0.4143359", \
                        "-0.0223273, 0.1148109, 0.5894414");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0095981, 0.0296486, 0.2281345", \
                        "0.0262632, 0.0470512, 0.2280582", \
                        "0.0817463, 0.1305599, 0.3124138", \
                        "0.1479749, 0.2253409, 0.4988068");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
        area : 7.5072000;
        cell_leakage_power : 0.0069043;
        leakage_power () {
            value : 0.0108823;
            when : "!A";
        }
        leakage_power () {
            value : 0.0029263;
            when : "A";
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
            capacitance : 0.0020354;
            rise_capacitance : 0.0021282;
            fall_capacitance : 0.0019425;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 0.5218600;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.1059746, 0.1986164, 1.0651623", \
                        "0.1427581, 0.2354660, 1.1023278", \
                        "0.2596019, 0.3603846, 1.2271932", \
                        "0.3301061, 0.4480491, 1.3144973");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.0334842, 0.1493485, 1.3815706", \
                        "0.0336408, 0.1493786, 1.3815940", \
                        "0.0511972, 0.1547331, 1.3815944", \
                        "0.0734564, 0.1671132, 1.3826567");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.1299518, 0.2053131, 0.8114833", \
                        "0.1749663, 0.2506582, 0.8569530", \
                        "0.3808348, 0.4656457, 1.0731970", \
                        "0.5922221, 0.6972234, 1.3096730");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.0320642, 0.1052717, 0.8938202", \
                        "0.0321040, 0.1053013, 0.8938148", \
                        "0.0466303, 0.1132467, 0.8938323", \
                        "0.0689694, 0.1337382, 0.8956385");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000;
        cell_leakage_power : 0.0026763;
        leakage_power () {
            value : 0.0000552;
            when : "!A";
        }
        leakage_power () {
            value : 0.0052973;
            when : "A";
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
            capacitance : 0.0031108;
            rise_capacitance : 0.0031556;
            fall_capacitance : 0.0030661;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.1913550;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0381885, 0.1378026, 0.8565845", \
                        "0.0803609, 0.1839030, 0.9033637", \
                        "0.1988014, 0.4108692, 1.1500551", \
                        "0.3130876, 0.6579511, 1.5479330");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0320691, 0.1733174, 1.1984063", \
                        "0.0471929, 0.1733196, 1.1984072", \
                        "0.1301920, 0.2579274, 1.1984063", \
                        "0.2194747, 0.4218695, 1.2321864");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0428650, 0.1608324, 1.0075521", \
                        "0.0749024, 0.1975886, 1.0453360", \
                        "0.1367547, 0.3741396, 1.2455500", \
                        "0.1616329, 0.5288071, 1.5704908");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0342513, 0.1880199, 1.3042533", \
                        "0.0495548, 0.1880333, 1.3042653", \
                        "0.1318315, 0.2831853, 1.3042653", \
                        "0.2184693, 0.4512706, 1.3467279");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000;
        cell_leakage_power : 0.0076549;
        leakage_power () {
            value : 0.0080863;
            when : "!D&!SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0072195;
            when : "!D&!SLEEP_B&Q";
        }
        leakage_power () {
            value : 0.0080741;
            when : "!D&SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0081548;
            when : "D&!SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0072172;
            when : "D&!SLEEP_B&Q";
        }
        leakage_power () {
            value : 0.0071774;
            when : "D&SLEEP_B&Q";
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
            capacitance : 0.0016077;
            rise_capacitance : 0.0016432;
            fall_capacitance : 0.0015722;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                violation_delay_degrade_pct : 10.0000000;
                rise_constraint ("constraint_template_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("-0.0976563");
                }
                fall_constraint ("constraint_template_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("0.2662760");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10.0000000;
                rise_constraint ("constraint_template_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("0.1279297");
                }
                fall_constraint ("constraint_template_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("-0.2115885");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : input;
            clock : true;
            capacitance : 0.0017436;
            rise_capacitance : 0.0018715;
            fall_capacitance : 0.0016157;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10.0000000;
                rise_constraint ("constraint_template_1") {
                    index_1 ("0.5000000");
                    values ("0.8333333");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1414200;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.1547299, 0.3130011, 1.3331672", \
                        "0.1827047, 0.3409339, 1.3615558", \
                        "0.2882220, 0.4497974, 1.4709590", \
                        "0.3640894, 0.5335159, 1.5549427");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.0637322, 0.2659023, 1.7157695", \
                        "0.0637498, 0.2659458, 1.7157869", \
                        "0.0713340, 0.2679089, 1.7158429", \
                        "0.0866113, 0.2720069, 1.7163764");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.3206991, 0.4455347, 0.9170293", \
                        "0.3568891, 0.4818413, 0.9535563", \
                        "0.5279112, 0.6543242, 1.1264353", \
                        "0.7478292, 0.8881767, 1.3687000");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.0782921, 0.1573004, 0.7028261", \
                        "0.0782935, 0.1573066, 0.7028184", \
                        "0.0815856, 0.1585009, 0.7028989", \
                        "0.0968310, 0.1720274, 0.7063610");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.2673110, 0.4254438, 1.4457147", \
                        "0.3009477, 0.4592218, 1.4798477", \
                        "0.3768785, 0.5351585, 1.5558141", \
                        "0.4131950, 0.5714733, 1.5921408");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.0637761, 0.2659677, 1.7157736", \
                        "0.0637754, 0.2659678, 1.7158028", \
                        "0.0637849, 0.2659724, 1.7158213", \
                        "0.0638246, 0.2659600, 1.7158186");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.3211949, 0.4453444, 0.9163468", \
                        "0.3540850, 0.4783181, 0.9496150", \
                        "0.4322925, 0.5566083, 1.0279761", \
                        "0.4750219, 0.5992746, 1.0707069");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.0780572, 0.1571725, 0.7028137", \
                        "0.0780526, 0.1571860, 0.7028176", \
                        "0.0782032, 0.1573515, 0.7028225", \
                        "0.0782098, 0.1573399, 0.7028526");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_bleeder_1") {
        area : 7.5072000;
        cell_leakage_power : 47313.5052614;
        leakage_power () {
            value : 0.0000027;
            when : "!SHORT";
        }
        leakage_power () {
            value : 94627.0105200;
            when : "SHORT";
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
            capacitance : 0.0024612;
            rise_capacitance : 0.0025269;
            fall_capacitance : 0.0023955;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
