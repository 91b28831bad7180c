/* Liberty written by Usfx (lib/usfx/liberty.tcl). Units: ns, pF, V, mA, kohm, nW. */
library ("usfx_sky130_fd_sc_hd__tt_025C_1v80") {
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
    lu_table_template ("delay_template_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000;
        pin ("A") {
            direction : input;
            capacitance : 0.0017014;
            rise_capacitance : 0.0018042;
            fall_capacitance : 0.0015986;
            max_transition : 1.5000000;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0016755;
            rise_capacitance : 0.0017970;
            fall_capacitance : 0.0015540;
            max_transition : 1.5000000;
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.1414460;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0034855, 0.0242979, 0.1693825");
                    values ("0.1187279, 0.2756008, 1.3434810", \
                        "0.1446753, 0.3015383, 1.3700883", \
                        "0.2172713, 0.3762145, 1.4459383");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0034855, 0.0242979, 0.1693825");
                    values ("0.0566578, 0.2715444, 1.7929749", \
                        "0.0568421, 0.2715462, 1.7929931", \
                        "0.0637888, 0.2732687, 1.7929880");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0034855, 0.0242979, 0.1693825");
                    values ("0.1495310, 0.2304224, 0.6984397", \
                        "0.1938401, 0.2749267, 0.7431764", \
                        "0.4116042, 0.4994069, 0.9689814");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0034855, 0.0242979, 0.1693825");
                    values ("0.0381273, 0.1198827, 0.7256182", \
                        "0.0381762, 0.1198944, 0.7256299", \
                        "0.0491163, 0.1256491, 0.7257658");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000;
        pin ("A") {
            direction : input;
            capacitance : 0.0014494;
            rise_capacitance : 0.0016009;
            fall_capacitance : 0.0012980;
            max_transition : 1.5000000;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0014795;
            rise_capacitance : 0.0016064;
            fall_capacitance : 0.0013527;
            max_transition : 1.5000000;
        }
        pin ("X") {
            direction : output;
            function : "(A|SLEEP)";
            max_capacitance : 0.1413220;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0034538, 0.0238581, 0.1648049");
                    values ("0.0876006, 0.2397503, 1.2773862", \
                        "0.1202543, 0.2727746, 1.3110412", \
                        "0.1818916, 0.3344404, 1.3735191");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0034538, 0.0238581, 0.1648049");
                    values ("0.0543298, 0.2679790, 1.7462382", \
                        "0.0548374, 0.2679812, 1.7462538", \
                        "0.0617800, 0.2691312, 1.7462491");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0034538, 0.0238581, 0.1648049");
                    values ("0.2243649, 0.3226248, 0.7886096", \
                        "0.2610524, 0.3593687, 0.8254236", \
                        "0.4774994, 0.5801209, 1.0473087");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0034538, 0.0238581, 0.1648049");
                    values ("0.0563586, 0.1404188, 0.7136822", \
                        "0.0563770, 0.1404093, 0.7136757", \
                        "0.0648386, 0.1450296, 0.7138918");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.2560000;
        pin ("A") {
            direction : input;
            capacitance : 0.0014992;
            rise_capacitance : 0.0015970;
            fall_capacitance : 0.0014013;
            max_transition : 1.5000000;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0022781;
            rise_capacitance : 0.0023834;
            fall_capacitance : 0.0021728;
            max_transition : 1.5000000;
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.0701070;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1217062, 0.3112885, 1.3314016", \
                        "0.1511315, 0.3409697, 1.3628119", \
                        "0.2047219, 0.3932988, 1.4161449");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1007004, 0.3562934, 1.7553730", \
                        "0.1007369, 0.3562914, 1.7553954", \
                        "0.1028991, 0.3572124, 1.7553927");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1256825, 0.1759920, 0.3954660", \
                        "0.1705086, 0.2209179, 0.4407937", \
                        "0.3727676, 0.4306107, 0.6536492");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0347770, 0.0835625, 0.3608449", \
                        "0.0349017, 0.0836053, 0.3608470", \
                        "0.0491567, 0.0931137, 0.3623813");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        area : 23.7728000;
        pin ("A") {
            direction : input;
            capacitance : 0.0044890;
            rise_capacitance : 0.0047196;
            fall_capacitance : 0.0042585;
            max_transition : 1.5000000;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0178246;
            rise_capacitance : 0.0190222;
            fall_capacitance : 0.0166270;
            max_transition : 1.5000000;
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.5638610;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0047186, 0.0445300, 0.4202369");
                    values ("0.1198679, 0.1986173, 0.9125018", \
                        "0.1566343, 0.2350393, 0.9494437", \
                        "0.2503459, 0.3299999, 1.0442416");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0047186, 0.0445300, 0.4202369");
                    values ("0.0493724, 0.1521287, 1.1272205", \
                        "0.0494540, 0.1522157, 1.1272378", \
                        "0.0546422, 0.1538524, 1.1272708");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0047186, 0.0445300, 0.4202369");
                    values ("0.1354118, 0.1617996, 0.3245723", \
                        "0.1802243, 0.2071346, 0.3698743", \
                        "0.3916327, 0.4237592, 0.5918843");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0047186, 0.0445300, 0.4202369");
                    values ("0.0297859, 0.0529073, 0.2409179", \
                        "0.0298383, 0.0530728, 0.2408821", \
                        "0.0423019, 0.0648655, 0.2436366");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
        area : 7.5072000;
        pin ("A") {
            direction : input;
            capacitance : 0.0020354;
            rise_capacitance : 0.0021282;
            fall_capacitance : 0.0019425;
            max_transition : 1.5000000;
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 0.5670150;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0050718, 0.0514469, 0.5218604");
                    values ("0.1059746, 0.1986165, 1.0651631", \
                        "0.1427583, 0.2354663, 1.1023287", \
                        "0.2596019, 0.3603847, 1.2271939");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0050718, 0.0514469, 0.5218604");
                    values ("0.0334842, 0.1493486, 1.3815717", \
                        "0.0336408, 0.1493787, 1.3815950", \
                        "0.0511971, 0.1547332, 1.3815954");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0050718, 0.0514469, 0.5218604");
                    values ("0.1299518, 0.2053131, 0.8114839", \
                        "0.1749665, 0.2506584, 0.8569537", \
                        "0.3808347, 0.4656457, 1.0731975");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0050718, 0.0514469, 0.5218604");
                    values ("0.0320642, 0.1052718, 0.8938208", \
                        "0.0321040, 0.1053013, 0.8938155", \
                        "0.0466303, 0.1132467, 0.8938330");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000;
        pin ("A") {
            direction : input;
            capacitance : 0.0031108;
            rise_capacitance : 0.0031556;
            fall_capacitance : 0.0030661;
            max_transition : 1.5000000;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.2202880;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0036302, 0.0263562, 0.1913552");
                    values ("0.0381885, 0.1378028, 0.8565853", \
                        "0.0803611, 0.1839034, 0.9033648", \
                        "0.1988014, 0.4108694, 1.1500558");
                }
                rise_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0036302, 0.0263562, 0.1913552");
                    values ("0.0320691, 0.1733176, 1.1984076", \
                        "0.0471930, 0.1733198, 1.1984084", \
                        "0.1301920, 0.2579275, 1.1984075");
                }
                cell_fall ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0036302, 0.0263562, 0.1913552");
                    values ("0.0428650, 0.1608326, 1.0075531", \
                        "0.0749025, 0.1975889, 1.0453373", \
                        "0.1367546, 0.3741398, 1.2455510");
                }
                fall_transition ("delay_template_3x3") {
                    index_1 ("0.0230506, 0.1224745, 0.6507428");
                    index_2 ("0.0036302, 0.0263562, 0.1913552");
                    values ("0.0342513, 0.1880202, 1.3042547", \
                        "0.0495549, 0.1880336, 1.3042666", \
                        "0.1318315, 0.2831854, 1.3042667");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000;
        latch ("IQ","IQ_N") {
            enable : "SLEEP_B";
            data_in : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0016077;
            rise_capacitance : 0.0016432;
            fall_capacitance : 0.0015722;
            max_transition : 1.5000000;
        }
        pin ("SLEEP_B") {
            direction : input;
            capacitance : 0.0017436;
            rise_capacitance : 0.0018715;
            fall_capacitance : 0.0016157;
            max_transition : 1.5000000;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_transition : 1.5000000;
        }
    }
}
