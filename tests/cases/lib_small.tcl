# lib_small.tcl -- a small hand-written LIBDICT for the writer tests (made-up numbers).
# Four cells: an AND-NOT isolation buffer (like lpflow_isobufsrc_1), an inverter, a
# buffer and an input-isolation latch (like lpflow_inputisolatch_1). The buffer is there
# for ABC: it refuses a library with fewer than three combinational cell classes
# ("Library with only 2 cell classes cannot be used"). Units: ps, fF, um^2, V, degC.
# Sourcing this file returns the dict.

set idx_tr_ps {10 100 500}
set idx_load_ff {1 5 20}

dict create \
    name usfx_small_tt_025C_1v80 \
    pvt tt_025C_1v80 \
    vdd_v 1.80 \
    temp_c 25 \
    thresholds {
        delay_pct_rise 50.0 delay_pct_fall 50.0
        slew_lower_pct_rise 20.0 slew_lower_pct_fall 20.0
        slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0
        slew_derate 1.0
    } \
    max_transition_ps 1500 \
    cells [list \
        [dict create name usfx_isobufsrc_1 area_um2 8.7584 pins [list \
            {name A direction input capacitance_ff 1.62 rise_capacitance_ff 1.68 fall_capacitance_ff 1.56} \
            {name SLEEP direction input capacitance_ff 1.71 rise_capacitance_ff 1.75 fall_capacitance_ff 1.67} \
            [dict create name X direction output function "(A&!SLEEP)" max_capacitance_ff 120.5 timing [list \
                [dict create related_pin A timing_sense positive_unate timing_type combinational \
                    index_1_ps $idx_tr_ps index_2_ff $idx_load_ff \
                    cell_rise       {{61.2 80.4 140.9} {75.3 94.8 155.1} {121.7 142.0 203.6}} \
                    cell_fall       {{82.5 97.1 138.2} {98.9 113.6 154.7} {160.3 176.5 219.0}} \
                    rise_transition {{21.4 45.8 130.2} {24.0 47.1 131.0} {41.6 60.3 136.8}} \
                    fall_transition {{18.7 32.9 83.5} {21.2 34.8 84.9} {36.4 47.5 92.3}}] \
                [dict create related_pin SLEEP timing_sense negative_unate timing_type combinational \
                    index_1_ps $idx_tr_ps index_2_ff $idx_load_ff \
                    cell_rise       {{55.0 74.1 134.6} {68.2 87.5 148.0} {110.9 131.3 192.8}} \
                    cell_fall       {{30.4 44.8 86.1} {41.7 56.3 97.5} {83.2 99.0 141.4}} \
                    rise_transition {{20.9 45.1 129.7} {23.1 46.5 130.4} {39.8 58.9 135.9}} \
                    fall_transition {{14.2 28.6 80.1} {18.5 31.7 81.9} {34.0 44.6 89.7}}]]]]] \
        [dict create name usfx_inv_1 area_um2 3.7536 pins [list \
            {name A direction input capacitance_ff 2.38 rise_capacitance_ff 2.45 fall_capacitance_ff 2.31} \
            [dict create name Y direction output function "!A" max_capacitance_ff 140.0 timing [list \
                [dict create related_pin A timing_sense negative_unate timing_type combinational \
                    index_1_ps {10 500} index_2_ff $idx_load_ff \
                    cell_rise       {{25.3 48.7 131.5} {70.2 98.4 182.0}} \
                    cell_fall       {{18.1 32.6 82.9} {52.8 71.3 124.6}} \
                    rise_transition {{30.5 71.2 228.4} {88.7 112.5 241.3}} \
                    fall_transition {{16.8 38.0 117.9} {67.4 80.1 131.2}}]]]]] \
        [dict create name usfx_buf_1 area_um2 3.7536 pins [list \
            {name A direction input capacitance_ff 1.75 rise_capacitance_ff 1.80 fall_capacitance_ff 1.70} \
            [dict create name X direction output function "A" max_capacitance_ff 130.0 timing [list \
                [dict create related_pin A timing_sense positive_unate timing_type combinational \
                    index_1_ps $idx_tr_ps index_2_ff $idx_load_ff \
                    cell_rise       {{52.4 71.9 132.0} {64.8 84.1 144.5} {104.2 124.0 185.3}} \
                    cell_fall       {{60.1 75.3 116.8} {74.6 89.9 131.2} {126.5 142.4 184.9}} \
                    rise_transition {{20.8 45.0 129.5} {22.9 46.3 130.2} {38.7 57.8 135.1}} \
                    fall_transition {{17.5 31.8 82.7} {19.6 33.4 83.8} {33.1 44.0 90.6}}]]]]] \
        [dict create name usfx_inputisolatch_1 area_um2 13.7632 latch {enable SLEEP_B data_in D} pins [list \
            [dict create name D direction input capacitance_ff 1.62 rise_capacitance_ff 1.68 fall_capacitance_ff 1.56 timing [list \
                {related_pin SLEEP_B timing_type setup_falling index_1_ps {10 500} index_2_ps {10 500}
                 rise_constraint {{45.0 80.2} {30.1 62.4}} fall_constraint {{60.3 95.5} {41.8 77.0}}} \
                {related_pin SLEEP_B timing_type hold_falling index_1_ps {10 500} index_2_ps {10 500}
                 rise_constraint {{-30.2 -55.8} {-12.4 -40.1}} fall_constraint {{-35.6 -62.0} {-18.3 -47.7}}}]] \
            {name SLEEP_B direction input clock 1 capacitance_ff 1.65 rise_capacitance_ff 1.68 fall_capacitance_ff 1.57} \
            [dict create name Q direction output function IQ max_capacitance_ff 162.0 timing [list \
                [dict create related_pin D timing_sense positive_unate timing_type combinational \
                    index_1_ps $idx_tr_ps index_2_ff $idx_load_ff \
                    cell_rise       {{250.1 270.6 330.2} {262.8 283.5 343.1} {301.4 322.0 381.7}} \
                    cell_fall       {{280.7 296.0 337.4} {294.2 309.6 351.0} {335.5 351.1 392.8}} \
                    rise_transition {{24.6 48.1 131.9} {25.0 48.4 132.0} {27.3 49.8 132.6}} \
                    fall_transition {{20.3 34.1 84.2} {20.6 34.3 84.4} {22.1 35.4 85.0}}] \
                [dict create related_pin SLEEP_B timing_sense non_unate timing_type rising_edge \
                    index_1_ps $idx_tr_ps index_2_ff $idx_load_ff \
                    cell_rise       {{300.5 321.0 380.6} {310.2 330.8 390.4} {345.9 366.3 426.0}} \
                    cell_fall       {{320.8 336.2 377.5} {331.0 346.5 387.9} {368.4 383.9 425.2}} \
                    rise_transition {{24.9 48.2 131.9} {25.2 48.5 132.1} {27.0 49.6 132.5}} \
                    fall_transition {{20.5 34.2 84.3} {20.8 34.4 84.5} {22.0 35.3 84.9}}]]]]]]
