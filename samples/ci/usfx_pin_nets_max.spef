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
//   lpflow_inputiso0p_1: +0.0% (155 um rise) to +6.4% (155 um fall)
//   lpflow_inputiso1p_1: +0.0% (155 um rise) to +5.3% (155 um fall)
//   lpflow_isobufsrc_1: +0.0% (75 um rise) to +4.6% (75 um fall)
//   lpflow_isobufsrc_8: +0.0% (430 um rise) to +14.8% (430 um fall)
//   lpflow_clkbufkapwr_4: +0.0% (485 um rise) to +24.0% (485 um fall)

*PORTS
in_inputiso0p_1_155um I
in_inputiso1p_1_155um I
in_isobufsrc_1_75um I
in_isobufsrc_8_430um I
in_clkbufkapwr_4_485um I
sleep I
sleep_b I
q_inputiso0p_1_155um O
q_inputiso1p_1_155um O
q_isobufsrc_1_75um O
q_isobufsrc_8_430um O
q_clkbufkapwr_4_485um O

*D_NET pin_inputiso0p_1_155um 59.814741
*CONN
*I drv_inputiso0p_1_155um:X O
*I rcv_inputiso0p_1_155um:D I
*CAP
1 drv_inputiso0p_1_155um:X 2.990737
2 pin_inputiso0p_1_155um:1 5.981474
3 pin_inputiso0p_1_155um:2 5.981474
4 pin_inputiso0p_1_155um:3 5.981474
5 pin_inputiso0p_1_155um:4 5.981474
6 pin_inputiso0p_1_155um:5 5.981474
7 pin_inputiso0p_1_155um:6 5.981474
8 pin_inputiso0p_1_155um:7 5.981474
9 pin_inputiso0p_1_155um:8 5.981474
10 pin_inputiso0p_1_155um:9 5.981474
11 rcv_inputiso0p_1_155um:D 2.990737
*RES
1 drv_inputiso0p_1_155um:X pin_inputiso0p_1_155um:1 13.8393
2 pin_inputiso0p_1_155um:1 pin_inputiso0p_1_155um:2 13.8393
3 pin_inputiso0p_1_155um:2 pin_inputiso0p_1_155um:3 13.8393
4 pin_inputiso0p_1_155um:3 pin_inputiso0p_1_155um:4 13.8393
5 pin_inputiso0p_1_155um:4 pin_inputiso0p_1_155um:5 13.8393
6 pin_inputiso0p_1_155um:5 pin_inputiso0p_1_155um:6 13.8393
7 pin_inputiso0p_1_155um:6 pin_inputiso0p_1_155um:7 13.8393
8 pin_inputiso0p_1_155um:7 pin_inputiso0p_1_155um:8 13.8393
9 pin_inputiso0p_1_155um:8 pin_inputiso0p_1_155um:9 13.8393
10 pin_inputiso0p_1_155um:9 rcv_inputiso0p_1_155um:D 13.8393
*END

*D_NET pin_inputiso1p_1_155um 59.779513
*CONN
*I drv_inputiso1p_1_155um:X O
*I rcv_inputiso1p_1_155um:D I
*CAP
1 drv_inputiso1p_1_155um:X 2.988976
2 pin_inputiso1p_1_155um:1 5.977951
3 pin_inputiso1p_1_155um:2 5.977951
4 pin_inputiso1p_1_155um:3 5.977951
5 pin_inputiso1p_1_155um:4 5.977951
6 pin_inputiso1p_1_155um:5 5.977951
7 pin_inputiso1p_1_155um:6 5.977951
8 pin_inputiso1p_1_155um:7 5.977951
9 pin_inputiso1p_1_155um:8 5.977951
10 pin_inputiso1p_1_155um:9 5.977951
11 rcv_inputiso1p_1_155um:D 2.988976
*RES
1 drv_inputiso1p_1_155um:X pin_inputiso1p_1_155um:1 13.8393
2 pin_inputiso1p_1_155um:1 pin_inputiso1p_1_155um:2 13.8393
3 pin_inputiso1p_1_155um:2 pin_inputiso1p_1_155um:3 13.8393
4 pin_inputiso1p_1_155um:3 pin_inputiso1p_1_155um:4 13.8393
5 pin_inputiso1p_1_155um:4 pin_inputiso1p_1_155um:5 13.8393
6 pin_inputiso1p_1_155um:5 pin_inputiso1p_1_155um:6 13.8393
7 pin_inputiso1p_1_155um:6 pin_inputiso1p_1_155um:7 13.8393
8 pin_inputiso1p_1_155um:7 pin_inputiso1p_1_155um:8 13.8393
9 pin_inputiso1p_1_155um:8 pin_inputiso1p_1_155um:9 13.8393
10 pin_inputiso1p_1_155um:9 rcv_inputiso1p_1_155um:D 13.8393
*END

*D_NET pin_isobufsrc_1_75um 28.959662
*CONN
*I drv_isobufsrc_1_75um:X O
*I rcv_isobufsrc_1_75um:D I
*CAP
1 drv_isobufsrc_1_75um:X 1.447983
2 pin_isobufsrc_1_75um:1 2.895966
3 pin_isobufsrc_1_75um:2 2.895966
4 pin_isobufsrc_1_75um:3 2.895966
5 pin_isobufsrc_1_75um:4 2.895966
6 pin_isobufsrc_1_75um:5 2.895966
7 pin_isobufsrc_1_75um:6 2.895966
8 pin_isobufsrc_1_75um:7 2.895966
9 pin_isobufsrc_1_75um:8 2.895966
10 pin_isobufsrc_1_75um:9 2.895966
11 rcv_isobufsrc_1_75um:D 1.447983
*RES
1 drv_isobufsrc_1_75um:X pin_isobufsrc_1_75um:1 6.6964
2 pin_isobufsrc_1_75um:1 pin_isobufsrc_1_75um:2 6.6964
3 pin_isobufsrc_1_75um:2 pin_isobufsrc_1_75um:3 6.6964
4 pin_isobufsrc_1_75um:3 pin_isobufsrc_1_75um:4 6.6964
5 pin_isobufsrc_1_75um:4 pin_isobufsrc_1_75um:5 6.6964
6 pin_isobufsrc_1_75um:5 pin_isobufsrc_1_75um:6 6.6964
7 pin_isobufsrc_1_75um:6 pin_isobufsrc_1_75um:7 6.6964
8 pin_isobufsrc_1_75um:7 pin_isobufsrc_1_75um:8 6.6964
9 pin_isobufsrc_1_75um:8 pin_isobufsrc_1_75um:9 6.6964
10 pin_isobufsrc_1_75um:9 rcv_isobufsrc_1_75um:D 6.6964
*END

*D_NET pin_isobufsrc_8_430um 159.096758
*CONN
*I drv_isobufsrc_8_430um:X O
*I rcv_isobufsrc_8_430um:D I
*CAP
1 drv_isobufsrc_8_430um:X 7.954838
2 pin_isobufsrc_8_430um:1 15.909676
3 pin_isobufsrc_8_430um:2 15.909676
4 pin_isobufsrc_8_430um:3 15.909676
5 pin_isobufsrc_8_430um:4 15.909676
6 pin_isobufsrc_8_430um:5 15.909676
7 pin_isobufsrc_8_430um:6 15.909676
8 pin_isobufsrc_8_430um:7 15.909676
9 pin_isobufsrc_8_430um:8 15.909676
10 pin_isobufsrc_8_430um:9 15.909676
11 rcv_isobufsrc_8_430um:D 7.954838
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

*D_NET pin_clkbufkapwr_4_485um 179.501457
*CONN
*I drv_clkbufkapwr_4_485um:X O
*I rcv_clkbufkapwr_4_485um:D I
*CAP
1 drv_clkbufkapwr_4_485um:X 8.975073
2 pin_clkbufkapwr_4_485um:1 17.950146
3 pin_clkbufkapwr_4_485um:2 17.950146
4 pin_clkbufkapwr_4_485um:3 17.950146
5 pin_clkbufkapwr_4_485um:4 17.950146
6 pin_clkbufkapwr_4_485um:5 17.950146
7 pin_clkbufkapwr_4_485um:6 17.950146
8 pin_clkbufkapwr_4_485um:7 17.950146
9 pin_clkbufkapwr_4_485um:8 17.950146
10 pin_clkbufkapwr_4_485um:9 17.950146
11 rcv_clkbufkapwr_4_485um:D 8.975073
*RES
1 drv_clkbufkapwr_4_485um:X pin_clkbufkapwr_4_485um:1 43.3036
2 pin_clkbufkapwr_4_485um:1 pin_clkbufkapwr_4_485um:2 43.3036
3 pin_clkbufkapwr_4_485um:2 pin_clkbufkapwr_4_485um:3 43.3036
4 pin_clkbufkapwr_4_485um:3 pin_clkbufkapwr_4_485um:4 43.3036
5 pin_clkbufkapwr_4_485um:4 pin_clkbufkapwr_4_485um:5 43.3036
6 pin_clkbufkapwr_4_485um:5 pin_clkbufkapwr_4_485um:6 43.3036
7 pin_clkbufkapwr_4_485um:6 pin_clkbufkapwr_4_485um:7 43.3036
8 pin_clkbufkapwr_4_485um:7 pin_clkbufkapwr_4_485um:8 43.3036
9 pin_clkbufkapwr_4_485um:8 pin_clkbufkapwr_4_485um:9 43.3036
10 pin_clkbufkapwr_4_485um:9 rcv_clkbufkapwr_4_485um:D 43.3036
*END
