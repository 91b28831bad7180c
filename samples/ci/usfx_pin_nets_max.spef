*SPEF "IEEE 1481-1998"
*DESIGN "usfx_pin_nets"
*DATE ""
*VENDOR "Usfx"
*PROGRAM "usfx (max view)"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
// Usfx max view (setup): each net's ground capacitance is Cg + SF*Cc with SF the larger
// fitted setup switch factor (SF) of its two edges (switch_factors.csv); capacitance knows no edge,
// so the other edge is pessimistic. This view's folded delay against the worst coupled delay
// (opposite switching, last crossing) at victim slew 400 ps, per driver (negative =
// optimistic for setup):
//   lpflow_inputiso0p_1: +0.0% (140 um rise) to +4.4% (140 um fall)
//   lpflow_inputiso1p_1: +0.0% (140 um rise) to +3.5% (140 um fall)
//   lpflow_isobufsrc_1: +0.0% (70 um rise) to +3.2% (70 um fall)
//   lpflow_isobufsrc_8: +0.0% (430 um rise) to +13.3% (430 um fall)
//   lpflow_clkbufkapwr_4: +0.0% (525 um rise) to +21.3% (525 um fall)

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

*D_NET pin_inputiso0p_1_140um 54.264854
*CONN
*I drv_inputiso0p_1_140um:X O
*I rcv_inputiso0p_1_140um:D I
*CAP
1 drv_inputiso0p_1_140um:X 2.713243
2 pin_inputiso0p_1_140um:1 5.426485
3 pin_inputiso0p_1_140um:2 5.426485
4 pin_inputiso0p_1_140um:3 5.426485
5 pin_inputiso0p_1_140um:4 5.426485
6 pin_inputiso0p_1_140um:5 5.426485
7 pin_inputiso0p_1_140um:6 5.426485
8 pin_inputiso0p_1_140um:7 5.426485
9 pin_inputiso0p_1_140um:8 5.426485
10 pin_inputiso0p_1_140um:9 5.426485
11 rcv_inputiso0p_1_140um:D 2.713243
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

*D_NET pin_inputiso1p_1_140um 54.296672
*CONN
*I drv_inputiso1p_1_140um:X O
*I rcv_inputiso1p_1_140um:D I
*CAP
1 drv_inputiso1p_1_140um:X 2.714834
2 pin_inputiso1p_1_140um:1 5.429667
3 pin_inputiso1p_1_140um:2 5.429667
4 pin_inputiso1p_1_140um:3 5.429667
5 pin_inputiso1p_1_140um:4 5.429667
6 pin_inputiso1p_1_140um:5 5.429667
7 pin_inputiso1p_1_140um:6 5.429667
8 pin_inputiso1p_1_140um:7 5.429667
9 pin_inputiso1p_1_140um:8 5.429667
10 pin_inputiso1p_1_140um:9 5.429667
11 rcv_inputiso1p_1_140um:D 2.714834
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

*D_NET pin_isobufsrc_1_70um 27.092654
*CONN
*I drv_isobufsrc_1_70um:X O
*I rcv_isobufsrc_1_70um:D I
*CAP
1 drv_isobufsrc_1_70um:X 1.354633
2 pin_isobufsrc_1_70um:1 2.709265
3 pin_isobufsrc_1_70um:2 2.709265
4 pin_isobufsrc_1_70um:3 2.709265
5 pin_isobufsrc_1_70um:4 2.709265
6 pin_isobufsrc_1_70um:5 2.709265
7 pin_isobufsrc_1_70um:6 2.709265
8 pin_isobufsrc_1_70um:7 2.709265
9 pin_isobufsrc_1_70um:8 2.709265
10 pin_isobufsrc_1_70um:9 2.709265
11 rcv_isobufsrc_1_70um:D 1.354633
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

*D_NET pin_isobufsrc_8_430um 161.979713
*CONN
*I drv_isobufsrc_8_430um:X O
*I rcv_isobufsrc_8_430um:D I
*CAP
1 drv_isobufsrc_8_430um:X 8.098986
2 pin_isobufsrc_8_430um:1 16.197971
3 pin_isobufsrc_8_430um:2 16.197971
4 pin_isobufsrc_8_430um:3 16.197971
5 pin_isobufsrc_8_430um:4 16.197971
6 pin_isobufsrc_8_430um:5 16.197971
7 pin_isobufsrc_8_430um:6 16.197971
8 pin_isobufsrc_8_430um:7 16.197971
9 pin_isobufsrc_8_430um:8 16.197971
10 pin_isobufsrc_8_430um:9 16.197971
11 rcv_isobufsrc_8_430um:D 8.098986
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

*D_NET pin_clkbufkapwr_4_525um 197.706269
*CONN
*I drv_clkbufkapwr_4_525um:X O
*I rcv_clkbufkapwr_4_525um:D I
*CAP
1 drv_clkbufkapwr_4_525um:X 9.885313
2 pin_clkbufkapwr_4_525um:1 19.770627
3 pin_clkbufkapwr_4_525um:2 19.770627
4 pin_clkbufkapwr_4_525um:3 19.770627
5 pin_clkbufkapwr_4_525um:4 19.770627
6 pin_clkbufkapwr_4_525um:5 19.770627
7 pin_clkbufkapwr_4_525um:6 19.770627
8 pin_clkbufkapwr_4_525um:7 19.770627
9 pin_clkbufkapwr_4_525um:8 19.770627
10 pin_clkbufkapwr_4_525um:9 19.770627
11 rcv_clkbufkapwr_4_525um:D 9.885313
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
