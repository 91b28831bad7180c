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
    lu_table_template ("delay_template_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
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
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0011708, 0.0027414, 0.0064190, 0.0150303, 0.0351939, 0.0824074");
                    values ("0.0504141, 0.0608979, 0.0843489, 0.1368773, 0.2564405, 0.5339444, 1.1832234", \
                        "0.0551473, 0.0655301, 0.0887996, 0.1412671, 0.2611577, 0.5390433, 1.1882616", \
                        "0.0651355, 0.0753173, 0.0983586, 0.1507426, 0.2708853, 0.5491854, 1.1984648", \
                        "0.0806109, 0.0906542, 0.1135523, 0.1656886, 0.2858845, 0.5646214, 1.2145402", \
                        "0.0998518, 0.1097389, 0.1322579, 0.1842196, 0.3043496, 0.5832061, 1.2334000", \
                        "0.1161527, 0.1266110, 0.1489160, 0.2002261, 0.3199335, 0.5988794, 1.2492289", \
                        "0.1047499, 0.1183574, 0.1430733, 0.1938578, 0.3125907, 0.5908792, 1.2414193");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0011708, 0.0027414, 0.0064190, 0.0150303, 0.0351939, 0.0824074");
                    values ("0.0290107, 0.0417203, 0.0712611, 0.1399838, 0.3004276, 0.6758180, 1.5545680", \
                        "0.0290078, 0.0417209, 0.0712590, 0.1399793, 0.3004357, 0.6758044, 1.5545682", \
                        "0.0289970, 0.0417077, 0.0712571, 0.1399792, 0.3004311, 0.6758223, 1.5545711", \
                        "0.0294479, 0.0421127, 0.0714762, 0.1400013, 0.3004247, 0.6758157, 1.5545661", \
                        "0.0308721, 0.0428310, 0.0718638, 0.1405291, 0.3006897, 0.6758035, 1.5545736", \
                        "0.0363530, 0.0466494, 0.0734048, 0.1409402, 0.3012051, 0.6762511, 1.5545762", \
                        "0.0485518, 0.0588830, 0.0814551, 0.1433784, 0.3019705, 0.6768709, 1.5551546");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0011708, 0.0027414, 0.0064190, 0.0150303, 0.0351939, 0.0824074");
                    values ("0.0680424, 0.0725657, 0.0807289, 0.0951322, 0.1223319, 0.1798479, 0.3133740", \
                        "0.0732823, 0.0777852, 0.0859267, 0.1003380, 0.1276111, 0.1855115, 0.3193370", \
                        "0.0870291, 0.0915013, 0.0996068, 0.1140085, 0.1413285, 0.1994231, 0.3333058", \
                        "0.1201264, 0.1245617, 0.1326397, 0.1470864, 0.1745052, 0.2327441, 0.3666854", \
                        "0.1853717, 0.1906978, 0.1999915, 0.2157058, 0.2442309, 0.3028044, 0.4367297", \
                        "0.2907516, 0.2978082, 0.3100501, 0.3295257, 0.3612017, 0.4217364, 0.5563545", \
                        "0.4643477, 0.4736041, 0.4898284, 0.5157044, 0.5548060, 0.6196736, 0.7545733");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0011708, 0.0027414, 0.0064190, 0.0150303, 0.0351939, 0.0824074");
                    values ("0.0136998, 0.0164301, 0.0222331, 0.0350499, 0.0645995, 0.1364763, 0.3094877", \
                        "0.0137013, 0.0164320, 0.0222331, 0.0350517, 0.0646164, 0.1364448, 0.3094645", \
                        "0.0137146, 0.0164567, 0.0222656, 0.0350708, 0.0645991, 0.1364809, 0.3094769", \
                        "0.0138832, 0.0166466, 0.0224475, 0.0351673, 0.0646572, 0.1364331, 0.3094856", \
                        "0.0188988, 0.0216549, 0.0269943, 0.0387758, 0.0668145, 0.1370675, 0.3094850", \
                        "0.0282338, 0.0317922, 0.0379761, 0.0490414, 0.0745891, 0.1416309, 0.3111997", \
                        "0.0421694, 0.0468207, 0.0550100, 0.0681739, 0.0916265, 0.1514159, 0.3147509");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0011708, 0.0027414, 0.0064190, 0.0150303, 0.0351939, 0.0824074");
                    values ("0.0451284, 0.0552364, 0.0780639, 0.1298423, 0.2489536, 0.5260680, 1.1751204", \
                        "0.0505721, 0.0604580, 0.0830931, 0.1350381, 0.2546699, 0.5324654, 1.1817593", \
                        "0.0635080, 0.0732310, 0.0955585, 0.1472028, 0.2669982, 0.5454413, 1.1952568", \
                        "0.0885352, 0.1000866, 0.1230781, 0.1744195, 0.2938945, 0.5724888, 1.2227506", \
                        "0.1296863, 0.1459830, 0.1773059, 0.2363743, 0.3560523, 0.6344545, 1.2849048", \
                        "0.1952058, 0.2217237, 0.2700741, 0.3528142, 0.4971217, 0.7783922, 1.4289562", \
                        "0.3153175, 0.3549243, 0.4288635, 0.5555444, 0.7602852, 1.1035858, 1.7623132");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0011708, 0.0027414, 0.0064190, 0.0150303, 0.0351939, 0.0824074");
                    values ("0.0291276, 0.0417747, 0.0712676, 0.1399843, 0.3004266, 0.6758123, 1.5545685", \
                        "0.0291573, 0.0417873, 0.0712691, 0.1399847, 0.3004300, 0.6758188, 1.5545597", \
                        "0.0293843, 0.0418820, 0.0712805, 0.1399797, 0.3004308, 0.6757981, 1.5545669", \
                        "0.0360406, 0.0468292, 0.0735720, 0.1400376, 0.3004247, 0.6758198, 1.5545682", \
                        "0.0536701, 0.0660140, 0.0925750, 0.1508607, 0.3016118, 0.6758159, 1.5545704", \
                        "0.0927397, 0.1075930, 0.1381317, 0.1999414, 0.3326097, 0.6802260, 1.5545749", \
                        "0.1629119, 0.1826597, 0.2241878, 0.3026793, 0.4496731, 0.7568900, 1.5658166");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0011708, 0.0027414, 0.0064190, 0.0150303, 0.0351939, 0.0824074");
                    values ("0.0129183, 0.0152860, 0.0204018, 0.0314987, 0.0563316, 0.1135358, 0.2475393", \
                        "0.0179472, 0.0202209, 0.0251776, 0.0362623, 0.0611830, 0.1184071, 0.2523484", \
                        "0.0256564, 0.0291450, 0.0357725, 0.0475399, 0.0724105, 0.1297995, 0.2637432", \
                        "0.0346799, 0.0400375, 0.0503205, 0.0684685, 0.0985604, 0.1559132, 0.2897898", \
                        "0.0415915, 0.0499102, 0.0660076, 0.0945597, 0.1415883, 0.2158148, 0.3500133", \
                        "0.0354889, 0.0485324, 0.0739026, 0.1190972, 0.1934881, 0.3096932, 0.4876115", \
                        "-0.0131062, 0.0073919, 0.0474454, 0.1190910, 0.2372593, 0.4212785, 0.6996961");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0011708, 0.0027414, 0.0064190, 0.0150303, 0.0351939, 0.0824074");
                    values ("0.0079237, 0.0106537, 0.0166182, 0.0301913, 0.0618563, 0.1361051, 0.3101821", \
                        "0.0090461, 0.0112646, 0.0166639, 0.0301044, 0.0618200, 0.1361687, 0.3101620", \
                        "0.0142809, 0.0168275, 0.0215857, 0.0323579, 0.0618815, 0.1361453, 0.3101801", \
                        "0.0234111, 0.0272934, 0.0344892, 0.0469983, 0.0705149, 0.1370503, 0.3101893", \
                        "0.0395666, 0.0457789, 0.0570624, 0.0760857, 0.1069072, 0.1606337, 0.3128700", \
                        "0.0683427, 0.0785440, 0.0968054, 0.1267866, 0.1737674, 0.2468764, 0.3706088", \
                        "0.1200593, 0.1372080, 0.1674870, 0.2160157, 0.2898519, 0.4013568, 0.5721198");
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
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0015925, 0.0050718, 0.0161533, 0.0514469, 0.1638540, 0.5218600");
                    values ("0.0651595, 0.0691914, 0.0787664, 0.1009274, 0.1607708, 0.3464645, 0.9364272", \
                        "0.0698040, 0.0738343, 0.0834133, 0.1056553, 0.1654271, 0.3511486, 0.9411040", \
                        "0.0808246, 0.0848540, 0.0944264, 0.1166488, 0.1766490, 0.3624208, 0.9523969", \
                        "0.1066239, 0.1107005, 0.1202839, 0.1424485, 0.2023857, 0.3882615, 0.9783393", \
                        "0.1473062, 0.1526944, 0.1645579, 0.1888526, 0.2495434, 0.4353817, 1.0255262", \
                        "0.1964015, 0.2037221, 0.2198348, 0.2498413, 0.3132348, 0.4991493, 1.0891545", \
                        "0.2411160, 0.2506847, 0.2727219, 0.3136000, 0.3860538, 0.5722240, 1.1620989");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0015925, 0.0050718, 0.0161533, 0.0514469, 0.1638540, 0.5218600");
                    values ("0.0135518, 0.0162362, 0.0238204, 0.0471566, 0.1262848, 0.3858271, 1.2142661", \
                        "0.0135692, 0.0162247, 0.0238240, 0.0472735, 0.1262830, 0.3858505, 1.2142650", \
                        "0.0135711, 0.0162231, 0.0238407, 0.0472706, 0.1262892, 0.3858396, 1.2142624", \
                        "0.0143524, 0.0168899, 0.0242825, 0.0474611, 0.1263662, 0.3858635, 1.2142569", \
                        "0.0203435, 0.0231267, 0.0301343, 0.0512934, 0.1272824, 0.3858506, 1.2142753", \
                        "0.0297170, 0.0334847, 0.0418264, 0.0612384, 0.1312995, 0.3866574, 1.2142788", \
                        "0.0439016, 0.0490920, 0.0606494, 0.0824762, 0.1432940, 0.3886529, 1.2151729");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0015925, 0.0050718, 0.0161533, 0.0514469, 0.1638540, 0.5218600");
                    values ("0.0815054, 0.0854793, 0.0948111, 0.1150751, 0.1624742, 0.2986035, 0.7306509", \
                        "0.0874178, 0.0913891, 0.1007247, 0.1210003, 0.1685456, 0.3048867, 0.7369424", \
                        "0.1013984, 0.1053655, 0.1146919, 0.1349386, 0.1825363, 0.3191641, 0.7512301", \
                        "0.1344252, 0.1383819, 0.1476688, 0.1678250, 0.2154440, 0.3523387, 0.7844517", \
                        "0.2056597, 0.2101868, 0.2204352, 0.2414759, 0.2894751, 0.4264750, 0.8586796", \
                        "0.3222270, 0.3283002, 0.3420994, 0.3685842, 0.4210254, 0.5592825, 0.9911192", \
                        "0.5061832, 0.5141991, 0.5328576, 0.5689543, 0.6324562, 0.7742628, 1.2062059");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0015925, 0.0050718, 0.0161533, 0.0514469, 0.1638540, 0.5218600");
                    values ("0.0138599, 0.0163792, 0.0225738, 0.0390347, 0.0906264, 0.2644833, 0.8281415", \
                        "0.0138611, 0.0163791, 0.0225646, 0.0390577, 0.0906228, 0.2644391, 0.8281337", \
                        "0.0138578, 0.0163793, 0.0225627, 0.0390709, 0.0906406, 0.2644219, 0.8281306", \
                        "0.0138704, 0.0163940, 0.0226255, 0.0391535, 0.0906620, 0.2644838, 0.8281426", \
                        "0.0172720, 0.0198712, 0.0258608, 0.0412860, 0.0913761, 0.2645303, 0.8281404", \
                        "0.0264110, 0.0298870, 0.0373946, 0.0526628, 0.0985260, 0.2663329, 0.8281509", \
                        "0.0413054, 0.0457592, 0.0560087, 0.0749387, 0.1164571, 0.2722615, 0.8298222");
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
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013473, 0.0036302, 0.0097815, 0.0263562, 0.0710169, 0.1913550");
                    values ("0.0125327, 0.0163960, 0.0259258, 0.0503779, 0.1151730, 0.2904905, 0.7634273", \
                        "0.0185478, 0.0223118, 0.0317889, 0.0564175, 0.1216205, 0.2969278, 0.7698853", \
                        "0.0278571, 0.0343332, 0.0458357, 0.0704259, 0.1358778, 0.3114682, 0.7844743", \
                        "0.0420427, 0.0528758, 0.0720707, 0.1032519, 0.1686603, 0.3444142, 0.8174890", \
                        "0.0633827, 0.0811010, 0.1130993, 0.1647595, 0.2447750, 0.4203236, 0.8934153", \
                        "0.0972916, 0.1246418, 0.1760437, 0.2616644, 0.3933817, 0.5961075, 1.0686562", \
                        "0.1557815, 0.1959571, 0.2741878, 0.4110633, 0.6290587, 0.9570576, 1.4740217");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013473, 0.0036302, 0.0097815, 0.0263562, 0.0710169, 0.1913550");
                    values ("0.0067096, 0.0114217, 0.0240728, 0.0581886, 0.1501179, 0.3976594, 1.0648303", \
                        "0.0083161, 0.0119206, 0.0240715, 0.0581939, 0.1500980, 0.3977046, 1.0648228", \
                        "0.0143956, 0.0184279, 0.0269399, 0.0581939, 0.1500846, 0.3977045, 1.0648200", \
                        "0.0248265, 0.0308560, 0.0420583, 0.0657145, 0.1501261, 0.3976622, 1.0648285", \
                        "0.0431766, 0.0534475, 0.0712808, 0.1008151, 0.1656921, 0.3976981, 1.0648164", \
                        "0.0743303, 0.0914504, 0.1222426, 0.1702100, 0.2453646, 0.4258669, 1.0648254", \
                        "0.1316784, 0.1573375, 0.2074635, 0.2901960, 0.4121169, 0.6006811, 1.1105768");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013473, 0.0036302, 0.0097815, 0.0263562, 0.0710169, 0.1913550");
                    values ("0.0148454, 0.0197671, 0.0318647, 0.0622594, 0.1422669, 0.3579009, 0.9385931", \
                        "0.0189826, 0.0237545, 0.0359339, 0.0667357, 0.1471928, 0.3627613, 0.9435004", \
                        "0.0255717, 0.0327108, 0.0464650, 0.0773733, 0.1583090, 0.3742295, 0.9550775", \
                        "0.0334523, 0.0445548, 0.0658140, 0.1030941, 0.1840881, 0.4003635, 0.9814073", \
                        "0.0402642, 0.0575883, 0.0907213, 0.1484711, 0.2448213, 0.4608527, 1.0420393", \
                        "0.0400629, 0.0665648, 0.1176622, 0.2074189, 0.3563490, 0.6021146, 1.1823639", \
                        "0.0189363, 0.0583568, 0.1352350, 0.2726550, 0.5037015, 0.8790041, 1.5088316");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2 ("0.0005000, 0.0013473, 0.0036302, 0.0097815, 0.0263562, 0.0710169, 0.1913550");
                    values ("0.0070575, 0.0124124, 0.0267858, 0.0655698, 0.1700505, 0.4514908, 1.2098076", \
                        "0.0079491, 0.0125954, 0.0267883, 0.0655529, 0.1700580, 0.4514780, 1.2098008", \
                        "0.0132761, 0.0181187, 0.0290393, 0.0655672, 0.1700242, 0.4514914, 1.2098077", \
                        "0.0225487, 0.0300153, 0.0438996, 0.0727109, 0.1700571, 0.4514858, 1.2098099", \
                        "0.0384686, 0.0503849, 0.0719123, 0.1087390, 0.1861341, 0.4514562, 1.2098086", \
                        "0.0666972, 0.0850924, 0.1189854, 0.1759238, 0.2699542, 0.4820109, 1.2098090", \
                        "0.1202605, 0.1471516, 0.1987666, 0.2880501, 0.4329016, 0.6695583, 1.2606455");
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
