*SPEF "IEEE 1481-1998"
*DESIGN "usfx_pin_nets"
*DATE ""
*VENDOR "Usfx"
*PROGRAM "usfx (min view)"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
// Usfx min view (hold): each net's ground capacitance is Cg + SF*Cc with SF the smaller hold
// switch factor (SF) of its two edges, never below the floor SF = -0.373, the lowest a
// ground capacitance can carry (Cg + SF*Cc > 0 at every node). This is a FLOOR, NOT A BOUND: the
// coupled runs want less. This view's folded delay against the best coupled delay (same
// direction, first crossing, noise left out) at victim slew 400 ps, per driver
// (positive = optimistic for hold):
//   lpflow_inputiso0p_1: +9.8% (140 um rise) to +17.6% (140 um fall)
//   lpflow_inputiso1p_1: +11.0% (140 um rise) to +15.8% (140 um fall)
//   lpflow_isobufsrc_1: +14.7% (70 um fall) to +21.5% (70 um rise)
//   lpflow_isobufsrc_8: -4.2% (430 um rise) to +4.8% (430 um fall)
//   lpflow_clkbufkapwr_4: -9.2% (525 um rise) to +7.7% (525 um fall)
// Time hold with usfx_pin_nets.sdf: its min delays are the best coupled runs, not a fold.

*PORTS
in_inputiso0p_1_140um I
in_inputiso1p_1_140um I
in_isobufsrc_1_70um I
in_isobufsrc_8_430um I
in_clkbufkapwr_4_525um I
sleep I
sleep_b I
q_inputiso0p_1_140um O
q_inputiso1p_1_140um O
q_isobufsrc_1_70um O
q_isobufsrc_8_430um O
q_clkbufkapwr_4_525um O

*D_NET pin_inputiso0p_1_140um 0.317126
*CONN
*I drv_inputiso0p_1_140um:X O
*I rcv_inputiso0p_1_140um:D I
*CAP
1 drv_inputiso0p_1_140um:X 0.015856
2 pin_inputiso0p_1_140um:1 0.031713
3 pin_inputiso0p_1_140um:2 0.031713
4 pin_inputiso0p_1_140um:3 0.031713
5 pin_inputiso0p_1_140um:4 0.031713
6 pin_inputiso0p_1_140um:5 0.031713
7 pin_inputiso0p_1_140um:6 0.031713
8 pin_inputiso0p_1_140um:7 0.031713
9 pin_inputiso0p_1_140um:8 0.031713
10 pin_inputiso0p_1_140um:9 0.031713
11 rcv_inputiso0p_1_140um:D 0.015856
*RES
1 drv_inputiso0p_1_140um:X pin_inputiso0p_1_140um:1 12.5000
2 pin_inputiso0p_1_140um:1 pin_inputiso0p_1_140um:2 12.5000
3 pin_inputiso0p_1_140um:2 pin_inputiso0p_1_140um:3 12.5000
4 pin_inputiso0p_1_140um:3 pin_inputiso0p_1_140um:4 12.5000
5 pin_inputiso0p_1_140um:4 pin_inputiso0p_1_140um:5 12.5000
6 pin_inputiso0p_1_140um:5 pin_inputiso0p_1_140um:6 12.5000
7 pin_inputiso0p_1_140um:6 pin_inputiso0p_1_140um:7 12.5000
8 pin_inputiso0p_1_140um:7 pin_inputiso0p_1_140um:8 12.5000
9 pin_inputiso0p_1_140um:8 pin_inputiso0p_1_140um:9 12.5000
10 pin_inputiso0p_1_140um:9 rcv_inputiso0p_1_140um:D 12.5000
*END

*D_NET pin_inputiso1p_1_140um 0.317126
*CONN
*I drv_inputiso1p_1_140um:X O
*I rcv_inputiso1p_1_140um:D I
*CAP
1 drv_inputiso1p_1_140um:X 0.015856
2 pin_inputiso1p_1_140um:1 0.031713
3 pin_inputiso1p_1_140um:2 0.031713
4 pin_inputiso1p_1_140um:3 0.031713
5 pin_inputiso1p_1_140um:4 0.031713
6 pin_inputiso1p_1_140um:5 0.031713
7 pin_inputiso1p_1_140um:6 0.031713
8 pin_inputiso1p_1_140um:7 0.031713
9 pin_inputiso1p_1_140um:8 0.031713
10 pin_inputiso1p_1_140um:9 0.031713
11 rcv_inputiso1p_1_140um:D 0.015856
*RES
1 drv_inputiso1p_1_140um:X pin_inputiso1p_1_140um:1 12.5000
2 pin_inputiso1p_1_140um:1 pin_inputiso1p_1_140um:2 12.5000
3 pin_inputiso1p_1_140um:2 pin_inputiso1p_1_140um:3 12.5000
4 pin_inputiso1p_1_140um:3 pin_inputiso1p_1_140um:4 12.5000
5 pin_inputiso1p_1_140um:4 pin_inputiso1p_1_140um:5 12.5000
6 pin_inputiso1p_1_140um:5 pin_inputiso1p_1_140um:6 12.5000
7 pin_inputiso1p_1_140um:6 pin_inputiso1p_1_140um:7 12.5000
8 pin_inputiso1p_1_140um:7 pin_inputiso1p_1_140um:8 12.5000
9 pin_inputiso1p_1_140um:8 pin_inputiso1p_1_140um:9 12.5000
10 pin_inputiso1p_1_140um:9 rcv_inputiso1p_1_140um:D 12.5000
*END

*D_NET pin_isobufsrc_1_70um 0.158563
*CONN
*I drv_isobufsrc_1_70um:X O
*I rcv_isobufsrc_1_70um:D I
*CAP
1 drv_isobufsrc_1_70um:X 0.007928
2 pin_isobufsrc_1_70um:1 0.015856
3 pin_isobufsrc_1_70um:2 0.015856
4 pin_isobufsrc_1_70um:3 0.015856
5 pin_isobufsrc_1_70um:4 0.015856
6 pin_isobufsrc_1_70um:5 0.015856
7 pin_isobufsrc_1_70um:6 0.015856
8 pin_isobufsrc_1_70um:7 0.015856
9 pin_isobufsrc_1_70um:8 0.015856
10 pin_isobufsrc_1_70um:9 0.015856
11 rcv_isobufsrc_1_70um:D 0.007928
*RES
1 drv_isobufsrc_1_70um:X pin_isobufsrc_1_70um:1 6.2500
2 pin_isobufsrc_1_70um:1 pin_isobufsrc_1_70um:2 6.2500
3 pin_isobufsrc_1_70um:2 pin_isobufsrc_1_70um:3 6.2500
4 pin_isobufsrc_1_70um:3 pin_isobufsrc_1_70um:4 6.2500
5 pin_isobufsrc_1_70um:4 pin_isobufsrc_1_70um:5 6.2500
6 pin_isobufsrc_1_70um:5 pin_isobufsrc_1_70um:6 6.2500
7 pin_isobufsrc_1_70um:6 pin_isobufsrc_1_70um:7 6.2500
8 pin_isobufsrc_1_70um:7 pin_isobufsrc_1_70um:8 6.2500
9 pin_isobufsrc_1_70um:8 pin_isobufsrc_1_70um:9 6.2500
10 pin_isobufsrc_1_70um:9 rcv_isobufsrc_1_70um:D 6.2500
*END

*D_NET pin_isobufsrc_8_430um 0.974031
*CONN
*I drv_isobufsrc_8_430um:X O
*I rcv_isobufsrc_8_430um:D I
*CAP
1 drv_isobufsrc_8_430um:X 0.048702
2 pin_isobufsrc_8_430um:1 0.097403
3 pin_isobufsrc_8_430um:2 0.097403
4 pin_isobufsrc_8_430um:3 0.097403
5 pin_isobufsrc_8_430um:4 0.097403
6 pin_isobufsrc_8_430um:5 0.097403
7 pin_isobufsrc_8_430um:6 0.097403
8 pin_isobufsrc_8_430um:7 0.097403
9 pin_isobufsrc_8_430um:8 0.097403
10 pin_isobufsrc_8_430um:9 0.097403
11 rcv_isobufsrc_8_430um:D 0.048702
*RES
1 drv_isobufsrc_8_430um:X pin_isobufsrc_8_430um:1 38.3929
2 pin_isobufsrc_8_430um:1 pin_isobufsrc_8_430um:2 38.3929
3 pin_isobufsrc_8_430um:2 pin_isobufsrc_8_430um:3 38.3929
4 pin_isobufsrc_8_430um:3 pin_isobufsrc_8_430um:4 38.3929
5 pin_isobufsrc_8_430um:4 pin_isobufsrc_8_430um:5 38.3929
6 pin_isobufsrc_8_430um:5 pin_isobufsrc_8_430um:6 38.3929
7 pin_isobufsrc_8_430um:6 pin_isobufsrc_8_430um:7 38.3929
8 pin_isobufsrc_8_430um:7 pin_isobufsrc_8_430um:8 38.3929
9 pin_isobufsrc_8_430um:8 pin_isobufsrc_8_430um:9 38.3929
10 pin_isobufsrc_8_430um:9 rcv_isobufsrc_8_430um:D 38.3929
*END

*D_NET pin_clkbufkapwr_4_525um 1.189224
*CONN
*I drv_clkbufkapwr_4_525um:X O
*I rcv_clkbufkapwr_4_525um:D I
*CAP
1 drv_clkbufkapwr_4_525um:X 0.059461
2 pin_clkbufkapwr_4_525um:1 0.118922
3 pin_clkbufkapwr_4_525um:2 0.118922
4 pin_clkbufkapwr_4_525um:3 0.118922
5 pin_clkbufkapwr_4_525um:4 0.118922
6 pin_clkbufkapwr_4_525um:5 0.118922
7 pin_clkbufkapwr_4_525um:6 0.118922
8 pin_clkbufkapwr_4_525um:7 0.118922
9 pin_clkbufkapwr_4_525um:8 0.118922
10 pin_clkbufkapwr_4_525um:9 0.118922
11 rcv_clkbufkapwr_4_525um:D 0.059461
*RES
1 drv_clkbufkapwr_4_525um:X pin_clkbufkapwr_4_525um:1 46.8750
2 pin_clkbufkapwr_4_525um:1 pin_clkbufkapwr_4_525um:2 46.8750
3 pin_clkbufkapwr_4_525um:2 pin_clkbufkapwr_4_525um:3 46.8750
4 pin_clkbufkapwr_4_525um:3 pin_clkbufkapwr_4_525um:4 46.8750
5 pin_clkbufkapwr_4_525um:4 pin_clkbufkapwr_4_525um:5 46.8750
6 pin_clkbufkapwr_4_525um:5 pin_clkbufkapwr_4_525um:6 46.8750
7 pin_clkbufkapwr_4_525um:6 pin_clkbufkapwr_4_525um:7 46.8750
8 pin_clkbufkapwr_4_525um:7 pin_clkbufkapwr_4_525um:8 46.8750
9 pin_clkbufkapwr_4_525um:8 pin_clkbufkapwr_4_525um:9 46.8750
10 pin_clkbufkapwr_4_525um:9 rcv_clkbufkapwr_4_525um:D 46.8750
*END
