# lib_pg.tcl -- a small hand-written LIBDICT with power pins, leakage states and
# pulse-width checks for the writer tests (made-up numbers, shaped like the kit's lpflow
# cells). Three cells: a KAPWR clock buffer (like lpflow_clkbufkapwr_1: backup_power
# KAPWR feeds its signal pins), an input-isolation latch (like lpflow_inputisolatch_1:
# D->Q combinational, SLEEP_B->Q rising_edge non_unate, setup_falling and hold_falling
# on D, min_pulse_width on the enable SLEEP_B) and a bleeder (like lpflow_bleeder_1: one
# input SHORT, no output, no timing). Units: ps, fF, um^2, V, degC, nW.
# Sourcing this file returns the dict.

set idx_tr_ps {10 100 500}
set idx_load_ff {1 5 20}
# The kit's four supplies and bias pins, and a cell's signal-pin supplies.
set pg_std {
    {name VGND pg_type primary_ground voltage_name VGND related_bias_pin VNB}
    {name VNB pg_type pwell voltage_name VNB physical_connection device_layer}
    {name VPB pg_type nwell voltage_name VPB physical_connection device_layer}
    {name VPWR pg_type primary_power voltage_name VPWR related_bias_pin VPB}
}
set sup {related_ground_pin VGND related_power_pin VPWR}
set sup_ka {related_ground_pin VGND related_power_pin KAPWR}

dict create \
    name usfx_pg_tt_025C_1v80 \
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
    voltage_map {{VPWR 1.80} {KAPWR 1.80} {VGND 0} {VPB 1.80} {VNB 0}} \
    cells [list \
        [dict create name usfx_clkbufkapwr_1 area_um2 3.7536 \
            cell_leakage_power_nw 0.0011810 \
            leakage {{when A value_nw 0.0011810} {when !A value_nw 0.0011812}} \
            pg_pins [concat [list {name KAPWR pg_type backup_power voltage_name KAPWR}] $pg_std] \
            pins [list \
            [dict merge {name A direction input capacitance_ff 2.10 rise_capacitance_ff 2.18 fall_capacitance_ff 2.01} $sup_ka] \
            [dict merge [dict create name X direction output function "A" max_capacitance_ff 130.9 timing [list \
                [dict create related_pin A timing_sense positive_unate timing_type combinational \
                    index_1_ps $idx_tr_ps index_2_ff $idx_load_ff \
                    cell_rise       {{58.1 77.6 138.3} {70.9 90.2 151.0} {112.4 132.8 194.1}} \
                    cell_fall       {{66.2 81.0 122.4} {80.5 95.3 136.9} {131.7 147.2 189.6}} \
                    rise_transition {{20.1 44.3 128.9} {22.4 45.8 129.6} {37.9 56.8 134.4}} \
                    fall_transition {{16.9 31.2 82.0} {19.0 32.8 83.1} {32.2 43.3 89.8}}]]] $sup_ka]]] \
        [dict create name usfx_inputisolatch_1 area_um2 13.7632 \
            cell_leakage_power_nw 0.0069482 \
            leakage {
                {when D&SLEEP_B&Q value_nw 0.0040774}
                {when !D&!SLEEP_B&!Q value_nw 0.0101694}
                {when !D&SLEEP_B&!Q value_nw 0.0102055}
                {when D&!SLEEP_B&Q value_nw 0.0032340}
                {when D&!SLEEP_B&!Q value_nw 0.0105234}
                {when !D&!SLEEP_B&Q value_nw 0.0034794}
            } \
            latch {enable SLEEP_B data_in D} \
            pg_pins $pg_std \
            pins [list \
            [dict merge [dict create name D direction input capacitance_ff 1.62 rise_capacitance_ff 1.68 fall_capacitance_ff 1.56 timing [list \
                {related_pin SLEEP_B timing_type setup_falling violation_delay_degrade_pct 10
                 index_1_ps {10 500} index_2_ps {10 500}
                 rise_constraint {{45.0 80.2} {30.1 62.4}} fall_constraint {{60.3 95.5} {41.8 77.0}}} \
                {related_pin SLEEP_B timing_type hold_falling violation_delay_degrade_pct 10
                 index_1_ps {10 500} index_2_ps {10 500}
                 rise_constraint {{-30.2 -55.8} {-12.4 -40.1}} fall_constraint {{-35.6 -62.0} {-18.3 -47.7}}}]] $sup] \
            [dict merge [dict create name SLEEP_B direction input clock 1 capacitance_ff 1.65 rise_capacitance_ff 1.73 fall_capacitance_ff 1.57 timing [list \
                {related_pin SLEEP_B timing_type min_pulse_width violation_delay_degrade_pct 10
                 index_1_ps {10 500 1500}
                 rise_constraint {311.5 833.3 2500.0} fall_constraint {205.0 610.4 1830.2}}]] $sup] \
            [dict merge [dict create name Q direction output function IQ max_capacitance_ff 162.0 timing [list \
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
                    fall_transition {{20.5 34.2 84.3} {20.8 34.4 84.5} {22.0 35.3 84.9}}]]] $sup]]] \
        [dict create name usfx_bleeder_1 area_um2 7.5072 \
            cell_leakage_power_nw 50932.86 \
            leakage {{when SHORT value_nw 101865.71} {when !SHORT value_nw 0.0000158}} \
            pg_pins $pg_std \
            pins [list \
            [dict merge {name SHORT direction input capacitance_ff 2.19 rise_capacitance_ff 2.14 fall_capacitance_ff 2.23} $sup]]]]
