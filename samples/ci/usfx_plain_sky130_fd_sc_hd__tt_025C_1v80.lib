/* Liberty written by Usfx (lib/usfx/liberty.tcl). Units: ns, pF, V, mA, kohm, nW. */
library ("usfx_plain_sky130_fd_sc_hd__tt_025C_1v80") {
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
    lu_table_template ("delay_template_4x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560000;
        cell_leakage_power : 0.0029202;
        leakage_power () {
            value : 0.0018567;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0003795;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0047524;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0046921;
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
            capacitance : 0.0010208;
            rise_capacitance : 0.0011264;
            fall_capacitance : 0.0009152;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0010523;
            rise_capacitance : 0.0011096;
            fall_capacitance : 0.0009949;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A|SLEEP)";
            max_capacitance : 0.1613080;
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
                    values ("0.0647307, 0.2010537, 1.1302203", \
                        "0.0933390, 0.2299158, 1.1596186", \
                        "0.1372424, 0.2739382, 1.2043083", \
                        "0.1345255, 0.2750751, 1.2052736");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0381553, 0.2268963, 1.5314539", \
                        "0.0389190, 0.2269249, 1.5314711", \
                        "0.0461077, 0.2279133, 1.5315098", \
                        "0.0611772, 0.2293194, 1.5322511");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.1520401, 0.2319870, 0.6366226", \
                        "0.1914332, 0.2714350, 0.6762375", \
                        "0.3886699, 0.4759322, 0.8833310", \
                        "0.5950386, 0.6989066, 1.1118596");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0367902, 0.1086168, 0.6152090", \
                        "0.0368252, 0.1086429, 0.6152151", \
                        "0.0488832, 0.1159256, 0.6156075", \
                        "0.0681543, 0.1313358, 0.6206810");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0675679, 0.2040246, 1.1333423", \
                        "0.0985946, 0.2352171, 1.1651735", \
                        "0.1516536, 0.2883263, 1.2188663", \
                        "0.1584918, 0.2978748, 1.2283612");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0383652, 0.2270370, 1.5315554", \
                        "0.0389115, 0.2270516, 1.5315714", \
                        "0.0448768, 0.2279724, 1.5316200", \
                        "0.0575994, 0.2290645, 1.5323405");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.1646158, 0.2445763, 0.6491987", \
                        "0.2032210, 0.2832744, 0.6880779", \
                        "0.3751851, 0.4624577, 0.8698495", \
                        "0.5700111, 0.6709250, 1.0856653");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0367945, 0.1086090, 0.6151887", \
                        "0.0368151, 0.1086292, 0.6152141", \
                        "0.0449268, 0.1154112, 0.6155646", \
                        "0.0592485, 0.1296907, 0.6193342");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.2560000;
        cell_leakage_power : 0.0032527;
        leakage_power () {
            value : 0.0017452;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0014679;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0049018;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0048957;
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
            capacitance : 0.0010725;
            rise_capacitance : 0.0011290;
            fall_capacitance : 0.0010161;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0020495;
            rise_capacitance : 0.0021354;
            fall_capacitance : 0.0019636;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.0787270;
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
                    values ("0.0887996, 0.2611577, 1.1882616", \
                        "0.1135523, 0.2858845, 1.2145402", \
                        "0.1489160, 0.3199335, 1.2492289", \
                        "0.1430733, 0.3125907, 1.2414193");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0712590, 0.3004357, 1.5545682", \
                        "0.0714762, 0.3004247, 1.5545661", \
                        "0.0734048, 0.3012051, 1.5545762", \
                        "0.0814551, 0.3019705, 1.5551546");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0859267, 0.1276111, 0.3193370", \
                        "0.1326397, 0.1745052, 0.3666854", \
                        "0.3100501, 0.3612017, 0.5563545", \
                        "0.4898284, 0.5548060, 0.7545733");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0222331, 0.0646164, 0.3094645", \
                        "0.0224475, 0.0646572, 0.3094856", \
                        "0.0379761, 0.0745891, 0.3111997", \
                        "0.0550100, 0.0916265, 0.3147509");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0830931, 0.2546699, 1.1817593", \
                        "0.1230781, 0.2938945, 1.2227506", \
                        "0.2700741, 0.4971217, 1.4289562", \
                        "0.4288635, 0.7602852, 1.7623132");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0712691, 0.3004300, 1.5545597", \
                        "0.0735720, 0.3004247, 1.5545682", \
                        "0.1381317, 0.3326097, 1.5545749", \
                        "0.2241878, 0.4496731, 1.5658166");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0251776, 0.0611830, 0.2523484", \
                        "0.0503205, 0.0985604, 0.2897898", \
                        "0.0739026, 0.1934881, 0.4876115", \
                        "0.0474454, 0.2372593, 0.6996961");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0166639, 0.0618200, 0.3101620", \
                        "0.0344892, 0.0705149, 0.3101893", \
                        "0.0968054, 0.1737674, 0.3706088", \
                        "0.1674870, 0.2898519, 0.5721198");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_4") {
        area : 7.5072000;
        cell_leakage_power : 0.0039386;
        leakage_power () {
            value : 0.0060676;
            when : "!A";
        }
        leakage_power () {
            value : 0.0018095;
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
            capacitance : 0.0016778;
            rise_capacitance : 0.0017449;
            fall_capacitance : 0.0016107;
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
                    values ("0.0834133, 0.1654271, 0.9411040", \
                        "0.1202839, 0.2023857, 0.9783393", \
                        "0.2198348, 0.3132348, 1.0891545", \
                        "0.2727219, 0.3860538, 1.1620989");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.0238240, 0.1262830, 1.2142650", \
                        "0.0242825, 0.1263662, 1.2142569", \
                        "0.0418264, 0.1312995, 1.2142788", \
                        "0.0606494, 0.1432940, 1.2151729");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.1007247, 0.1685456, 0.7369424", \
                        "0.1476688, 0.2154440, 0.7844517", \
                        "0.3420994, 0.4210254, 0.9911192", \
                        "0.5328576, 0.6324562, 1.2062059");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.0225646, 0.0906228, 0.8281337", \
                        "0.0226255, 0.0906620, 0.8281426", \
                        "0.0373946, 0.0985260, 0.8281509", \
                        "0.0560087, 0.1164571, 0.8298222");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000;
        cell_leakage_power : 0.0009535;
        leakage_power () {
            value : 0.0000272;
            when : "!A";
        }
        leakage_power () {
            value : 0.0018799;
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
            capacitance : 0.0026426;
            rise_capacitance : 0.0026597;
            fall_capacitance : 0.0026256;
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
                    values ("0.0317889, 0.1216205, 0.7698853", \
                        "0.0720707, 0.1686603, 0.8174890", \
                        "0.1760437, 0.3933817, 1.0686562", \
                        "0.2741878, 0.6290587, 1.4740217");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0240715, 0.1500980, 1.0648228", \
                        "0.0420583, 0.1501261, 1.0648285", \
                        "0.1222426, 0.2453646, 1.0648254", \
                        "0.2074635, 0.4121169, 1.1105768");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0359339, 0.1471928, 0.9435004", \
                        "0.0658140, 0.1840881, 0.9814073", \
                        "0.1176622, 0.3563490, 1.1823639", \
                        "0.1352350, 0.5037015, 1.5088316");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0267883, 0.1700580, 1.2098008", \
                        "0.0438996, 0.1700571, 1.2098099", \
                        "0.1189854, 0.2699542, 1.2098090", \
                        "0.1987666, 0.4329016, 1.2606455");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_bleeder_1") {
        area : 7.5072000;
        cell_leakage_power : 46680.2224393;
        leakage_power () {
            value : 0.0000026;
            when : "!SHORT";
        }
        leakage_power () {
            value : 93360.4448760;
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
            capacitance : 0.0017285;
            rise_capacitance : 0.0018186;
            fall_capacitance : 0.0016384;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
