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
    noise_lut_template ("noise_template_4") {
        variable_1 : input_noise_width;
        index_1 ("1, 2, 3, 4");
    }
    noise_lut_template ("noise_template_5") {
        variable_1 : input_noise_width;
        index_1 ("1, 2, 3, 4, 5");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072000;
        cell_leakage_power : 0.0060952;
        leakage_power () {
            value : 0.0019460;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0065272;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0093465;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0065612;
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
            capacitance : 0.0018911;
            rise_capacitance : 0.0019356;
            fall_capacitance : 0.0018467;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0017282;
            rise_capacitance : 0.0017894;
            fall_capacitance : 0.0016669;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.1561780;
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
                    values ("0.1115899, 0.2515135, 1.2137023", \
                        "0.1389413, 0.2793374, 1.2420981", \
                        "0.2160895, 0.3595759, 1.3230848", \
                        "0.2519701, 0.4015187, 1.3653499");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.0536638, 0.2476740, 1.6246694", \
                        "0.0538943, 0.2476709, 1.6246823", \
                        "0.0616375, 0.2490670, 1.6246823", \
                        "0.0760696, 0.2517834, 1.6252883");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.1409863, 0.2207898, 0.6941190", \
                        "0.1872227, 0.2672713, 0.7408641", \
                        "0.4059985, 0.4926824, 0.9673567", \
                        "0.6365672, 0.7388285, 1.2175555");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.0379262, 0.1208924, 0.7375492", \
                        "0.0379648, 0.1209242, 0.7375388", \
                        "0.0486555, 0.1263518, 0.7376628", \
                        "0.0679779, 0.1406087, 0.7395663");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.1747100, 0.3152578, 1.2782667", \
                        "0.2199912, 0.3607394, 1.3239839", \
                        "0.3937317, 0.5347894, 1.4982341", \
                        "0.5651171, 0.7066782, 1.6702249");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.0538352, 0.2476859, 1.6246825", \
                        "0.0538359, 0.2476843, 1.6246774", \
                        "0.0544613, 0.2478411, 1.6246758", \
                        "0.0555749, 0.2481487, 1.6246910");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.1553817, 0.2353622, 0.7084535", \
                        "0.1856509, 0.2657177, 0.7391485", \
                        "0.2442074, 0.3243670, 0.7978296", \
                        "0.2689122, 0.3492664, 0.8227974");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034855, 0.0242979, 0.1693830");
                    values ("0.0371837, 0.1205891, 0.7372997", \
                        "0.0371936, 0.1205566, 0.7373123", \
                        "0.0373628, 0.1206691, 0.7373181", \
                        "0.0377044, 0.1207906, 0.7372923");
                }
            }
        }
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
            capacitance : 0.0016193;
            rise_capacitance : 0.0017285;
            fall_capacitance : 0.0015101;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0016044;
            rise_capacitance : 0.0016604;
            fall_capacitance : 0.0015484;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A|SLEEP)";
            max_capacitance : 0.1560220;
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
                    values ("0.0862473, 0.2235478, 1.1605484", \
                        "0.1198828, 0.2575137, 1.1950966", \
                        "0.1883784, 0.3266744, 1.2649983", \
                        "0.2147153, 0.3567954, 1.2950928");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0524111, 0.2454204, 1.5824551", \
                        "0.0529258, 0.2454102, 1.5824595", \
                        "0.0603690, 0.2464179, 1.5824594", \
                        "0.0756215, 0.2481053, 1.5831931");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.2006743, 0.2945271, 0.7635502", \
                        "0.2381183, 0.3320884, 0.8012532", \
                        "0.4416556, 0.5409336, 1.0117742", \
                        "0.6580314, 0.7725960, 1.2518961");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0527648, 0.1368166, 0.7234388", \
                        "0.0527796, 0.1368205, 0.7234126", \
                        "0.0617302, 0.1425248, 0.7236735", \
                        "0.0823982, 0.1587943, 0.7285817");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0882561, 0.2243607, 1.1608844", \
                        "0.1232865, 0.2598745, 1.1966838", \
                        "0.1967370, 0.3344030, 1.2716227", \
                        "0.2252298, 0.3661438, 1.3033534");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0527890, 0.2455860, 1.5825775", \
                        "0.0531029, 0.2455967, 1.5825802", \
                        "0.0595709, 0.2464614, 1.5826001", \
                        "0.0729171, 0.2479064, 1.5832828");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.2162039, 0.3099404, 0.7787522", \
                        "0.2545183, 0.3483796, 0.8173722", \
                        "0.4360598, 0.5351592, 1.0058410", \
                        "0.6464644, 0.7586258, 1.2383571");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034539, 0.0238581, 0.1648050");
                    values ("0.0527722, 0.1368398, 0.7234225", \
                        "0.0527848, 0.1368102, 0.7234426", \
                        "0.0593855, 0.1418150, 0.7236634", \
                        "0.0739328, 0.1567958, 0.7273582");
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
            capacitance : 0.0016409;
            rise_capacitance : 0.0017061;
            fall_capacitance : 0.0015757;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0025558;
            rise_capacitance : 0.0026680;
            fall_capacitance : 0.0024437;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            max_capacitance : 0.0782200;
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
                    values ("0.1149930, 0.2823455, 1.1848855", \
                        "0.1456975, 0.3133195, 1.2171924", \
                        "0.2060690, 0.3726757, 1.2774262", \
                        "0.2293031, 0.3947719, 1.2992082");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0960192, 0.3221076, 1.5590443", \
                        "0.0960419, 0.3221085, 1.5590442", \
                        "0.0981328, 0.3227924, 1.5590454", \
                        "0.1060554, 0.3233877, 1.5595792");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1157301, 0.1648844, 0.3888407", \
                        "0.1608445, 0.2101700, 0.4345934", \
                        "0.3488075, 0.4058248, 0.6335731", \
                        "0.5339045, 0.6040850, 0.8382449");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0342369, 0.0844350, 0.3721762", \
                        "0.0343546, 0.0844421, 0.3721681", \
                        "0.0483534, 0.0938545, 0.3736705", \
                        "0.0674901, 0.1115485, 0.3780992");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.1036038, 0.2702902, 1.1726642", \
                        "0.1415019, 0.3079982, 1.2122344", \
                        "0.2888829, 0.5016177, 1.4090227", \
                        "0.4425552, 0.7490357, 1.7272453");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0960541, 0.3221075, 1.5590444", \
                        "0.0971072, 0.3221000, 1.5590351", \
                        "0.1641082, 0.3545758, 1.5590423", \
                        "0.2584124, 0.4759860, 1.5735181");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0322665, 0.0717912, 0.2814051", \
                        "0.0626192, 0.1093406, 0.3190366", \
                        "0.1067037, 0.2202825, 0.5199710", \
                        "0.1053836, 0.2834213, 0.7518538");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0027414, 0.0150303, 0.0824074");
                    values ("0.0245054, 0.0748110, 0.3507265", \
                        "0.0417907, 0.0808846, 0.3507086", \
                        "0.1129826, 0.1863343, 0.4016098", \
                        "0.1923495, 0.3074005, 0.6004525");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        area : 23.7728000;
        cell_leakage_power : 0.0087692;
        leakage_power () {
            value : 0.0012626;
            when : "!A&!SLEEP";
        }
        leakage_power () {
            value : 0.0116726;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 0.0069608;
            when : "A&!SLEEP";
        }
        leakage_power () {
            value : 0.0151805;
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
            capacitance : 0.0049997;
            rise_capacitance : 0.0052086;
            fall_capacitance : 0.0047908;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0195493;
            rise_capacitance : 0.0211310;
            fall_capacitance : 0.0179675;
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
                    values ("0.1352161, 0.2320453, 1.0892487", \
                        "0.1713371, 0.2681470, 1.1259637", \
                        "0.2597550, 0.3569242, 1.2152754", \
                        "0.3029155, 0.4025409, 1.2607661");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0673378, 0.1925093, 1.3648483", \
                        "0.0674836, 0.1925125, 1.3648398", \
                        "0.0707709, 0.1935135, 1.3648449", \
                        "0.0780497, 0.1962057, 1.3651201");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.1297376, 0.1582169, 0.3378582", \
                        "0.1743501, 0.2028873, 0.3829577", \
                        "0.3722280, 0.4056179, 0.5911133", \
                        "0.5670890, 0.6096596, 0.8092998");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0349301, 0.0629704, 0.3204738", \
                        "0.0349692, 0.0629966, 0.3204891", \
                        "0.0488228, 0.0749313, 0.3234195", \
                        "0.0688016, 0.0973885, 0.3322352");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0581637, 0.1520956, 1.0105535", \
                        "0.1015787, 0.1916611, 1.0527008", \
                        "0.2459951, 0.4051677, 1.2762079", \
                        "0.4100185, 0.6388665, 1.6435794");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0575265, 0.1878394, 1.3648246", \
                        "0.0669575, 0.1873263, 1.3648198", \
                        "0.1474963, 0.2689565, 1.3646878", \
                        "0.2271761, 0.4010880, 1.3887671");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0211152, 0.0389076, 0.1993323", \
                        "0.0355056, 0.0697344, 0.2366776", \
                        "0.0312077, 0.1157149, 0.4218908", \
                        "-0.0238943, 0.1083937, 0.5893352");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0047186, 0.0445300, 0.4202370");
                    values ("0.0107168, 0.0338775, 0.2623220", \
                        "0.0295029, 0.0521030, 0.2628702", \
                        "0.0941801, 0.1421826, 0.3447919", \
                        "0.1710368, 0.2442987, 0.5304848");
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
            capacitance : 0.0021861;
            rise_capacitance : 0.0022531;
            fall_capacitance : 0.0021192;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("X") {
            direction : output;
            function : "A";
            max_capacitance : 0.5167290;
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
                    values ("0.1109014, 0.2101771, 1.1477719", \
                        "0.1482473, 0.2477699, 1.1855830", \
                        "0.2713139, 0.3786748, 1.3167437", \
                        "0.3532326, 0.4769463, 1.4153429");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.0372635, 0.1647515, 1.5140327", \
                        "0.0373595, 0.1648394, 1.5140276", \
                        "0.0524980, 0.1690537, 1.5140313", \
                        "0.0725574, 0.1793799, 1.5147184");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.1250736, 0.2014877, 0.8348743", \
                        "0.1704186, 0.2472388, 0.8807590", \
                        "0.3661562, 0.4522171, 1.0874173", \
                        "0.5539178, 0.6592600, 1.2997422");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0050718, 0.0514469, 0.5218600");
                    values ("0.0321594, 0.1105066, 0.9472888", \
                        "0.0322301, 0.1104766, 0.9472934", \
                        "0.0459670, 0.1180000, 0.9472987", \
                        "0.0665236, 0.1359130, 0.9489423");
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
            capacitance : 0.0036416;
            rise_capacitance : 0.0036885;
            fall_capacitance : 0.0035947;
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
                    values ("0.0392908, 0.1311658, 0.7940356", \
                        "0.0796965, 0.1761208, 0.8395861", \
                        "0.1791856, 0.3891971, 1.0801474", \
                        "0.2600123, 0.6012594, 1.4682579");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0328861, 0.1651777, 1.1248096", \
                        "0.0494314, 0.1651773, 1.1248170", \
                        "0.1373650, 0.2620332, 1.1248167", \
                        "0.2309813, 0.4324726, 1.1758837");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0491758, 0.1740066, 1.0693053", \
                        "0.0837673, 0.2115934, 1.1081927", \
                        "0.1661450, 0.4004011, 1.3141448", \
                        "0.2225991, 0.5817525, 1.6484091");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0036302, 0.0263562, 0.1913550");
                    values ("0.0396518, 0.2022169, 1.3824069", \
                        "0.0521428, 0.2022468, 1.3823943", \
                        "0.1370297, 0.2887532, 1.3824070", \
                        "0.2253485, 0.4579056, 1.4134253");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632000;
        cell_leakage_power : 0.0062485;
        leakage_power () {
            value : 0.0054699;
            when : "!D&!SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0070286;
            when : "!D&!SLEEP_B&Q";
        }
        leakage_power () {
            value : 0.0054588;
            when : "!D&SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0055366;
            when : "D&!SLEEP_B&!Q";
        }
        leakage_power () {
            value : 0.0070109;
            when : "D&!SLEEP_B&Q";
        }
        leakage_power () {
            value : 0.0069864;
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
            capacitance : 0.0017805;
            rise_capacitance : 0.0018175;
            fall_capacitance : 0.0017435;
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
                    values ("-0.0569661");
                }
                fall_constraint ("constraint_template_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("0.2763672");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10.0000000;
                rise_constraint ("constraint_template_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("0.0856120");
                }
                fall_constraint ("constraint_template_1x1") {
                    index_1 ("0.5000000");
                    index_2 ("0.5000000");
                    values ("-0.2249349");
                }
            }
            noise_immunity_low ("noise_template_5") {
                index_1 ("0.1000000, 0.2500000, 0.5000000, 1.0000000, 2.0000000");
                values ("1.6804687, 1.1109375, 0.9667969, 0.8929688, 0.8542969");
            }
            noise_immunity_high ("noise_template_4") {
                index_1 ("0.2500000, 0.5000000, 1.0000000, 2.0000000");
                values ("1.7261719, 1.2005859, 1.0599609, 1.0054687");
            }
        }
        pin ("SLEEP_B") {
            direction : input;
            clock : true;
            capacitance : 0.0018016;
            rise_capacitance : 0.0018730;
            fall_capacitance : 0.0017302;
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
            max_capacitance : 0.1544200;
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
                    values ("0.1577592, 0.3042653, 1.2359720", \
                        "0.1870903, 0.3335316, 1.2657371", \
                        "0.3007319, 0.4501620, 1.3830394", \
                        "0.3886094, 0.5451862, 1.4786342");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.0642094, 0.2463927, 1.5725783", \
                        "0.0642187, 0.2464072, 1.5725752", \
                        "0.0712277, 0.2484461, 1.5726241", \
                        "0.0850640, 0.2525858, 1.5732560");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.3079487, 0.4207299, 0.8933001", \
                        "0.3430482, 0.4559526, 0.9287381", \
                        "0.5028766, 0.6179954, 1.0914717", \
                        "0.6968927, 0.8244151, 1.3070488");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.0716109, 0.1501329, 0.7166693", \
                        "0.0716119, 0.1501604, 0.7166877", \
                        "0.0755381, 0.1521099, 0.7168428", \
                        "0.0888087, 0.1655327, 0.7206562");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.2491344, 0.3955420, 1.3274764", \
                        "0.2843730, 0.4309197, 1.3631272", \
                        "0.3644465, 0.5110028, 1.4431937", \
                        "0.4083345, 0.5548765, 1.4870546");
                }
                rise_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.0641053, 0.2465036, 1.5725804", \
                        "0.0641055, 0.2465181, 1.5725799", \
                        "0.0641131, 0.2464952, 1.5725805", \
                        "0.0641385, 0.2465231, 1.5725803");
                }
                cell_fall ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.3170177, 0.4293025, 0.9015947", \
                        "0.3511014, 0.4634818, 0.9360583", \
                        "0.4335791, 0.5459888, 1.0186377", \
                        "0.4841778, 0.5965782, 1.0692895");
                }
                fall_transition ("delay_template_4x3") {
                    index_1 ("0.0230506, 0.1224740, 0.6507430, 1.5000000");
                    index_2 ("0.0034346, 0.0235923, 0.1620580");
                    values ("0.0714594, 0.1502495, 0.7166790", \
                        "0.0714571, 0.1502423, 0.7166743", \
                        "0.0715364, 0.1503585, 0.7166993", \
                        "0.0715638, 0.1503946, 0.7167238");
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
            capacitance : 0.0028371;
            rise_capacitance : 0.0029079;
            fall_capacitance : 0.0027663;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
