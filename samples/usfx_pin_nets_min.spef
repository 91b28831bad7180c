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
// direction, first crossing, noise left out) at victim slew 50 ps, per driver
// (positive = optimistic for hold):
//   lpflow_inputiso0p_1: -16.7% (315 um rise) to +37.8% (155 um fall)
//   lpflow_inputiso1p_1: -22.2% (315 um rise) to +32.8% (155 um fall)
//   lpflow_isobufsrc_1: +3.2% (155 um rise) to +44.1% (155 um fall)
//   lpflow_isobufsrc_8: -29.3% (865 um rise) to +3.7% (865 um fall)
//   lpflow_clkbufkapwr_4: -37.4% (970 um rise) to +18.8% (485 um fall)
// Time hold with usfx_pin_nets.sdf: its min delays are the best coupled runs, not a fold.

*PORTS
in_inputiso0p_1_155um I
in_inputiso0p_1_315um I
in_inputiso1p_1_155um I
in_inputiso1p_1_315um I
in_isobufsrc_1_75um I
in_isobufsrc_1_155um I
in_isobufsrc_8_430um I
in_isobufsrc_8_865um I
in_clkbufkapwr_4_485um I
in_clkbufkapwr_4_970um I
sleep I
sleep_b I
q_inputiso0p_1_155um O
q_inputiso0p_1_315um O
q_inputiso1p_1_155um O
q_inputiso1p_1_315um O
q_isobufsrc_1_75um O
q_isobufsrc_1_155um O
q_isobufsrc_8_430um O
q_isobufsrc_8_865um O
q_clkbufkapwr_4_485um O
q_clkbufkapwr_4_970um O

*D_NET pin_inputiso0p_1_155um 0.351104
*CONN
*I drv_inputiso0p_1_155um:X O
*I rcv_inputiso0p_1_155um:D I
*CAP
1 drv_inputiso0p_1_155um:X 0.017555
2 pin_inputiso0p_1_155um:1 0.035110
3 pin_inputiso0p_1_155um:2 0.035110
4 pin_inputiso0p_1_155um:3 0.035110
5 pin_inputiso0p_1_155um:4 0.035110
6 pin_inputiso0p_1_155um:5 0.035110
7 pin_inputiso0p_1_155um:6 0.035110
8 pin_inputiso0p_1_155um:7 0.035110
9 pin_inputiso0p_1_155um:8 0.035110
10 pin_inputiso0p_1_155um:9 0.035110
11 rcv_inputiso0p_1_155um:D 0.017555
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

*D_NET pin_inputiso0p_1_315um 0.713534
*CONN
*I drv_inputiso0p_1_315um:X O
*I rcv_inputiso0p_1_315um:D I
*CAP
1 drv_inputiso0p_1_315um:X 0.035677
2 pin_inputiso0p_1_315um:1 0.071353
3 pin_inputiso0p_1_315um:2 0.071353
4 pin_inputiso0p_1_315um:3 0.071353
5 pin_inputiso0p_1_315um:4 0.071353
6 pin_inputiso0p_1_315um:5 0.071353
7 pin_inputiso0p_1_315um:6 0.071353
8 pin_inputiso0p_1_315um:7 0.071353
9 pin_inputiso0p_1_315um:8 0.071353
10 pin_inputiso0p_1_315um:9 0.071353
11 rcv_inputiso0p_1_315um:D 0.035677
*RES
1 drv_inputiso0p_1_315um:X pin_inputiso0p_1_315um:1 28.1250
2 pin_inputiso0p_1_315um:1 pin_inputiso0p_1_315um:2 28.1250
3 pin_inputiso0p_1_315um:2 pin_inputiso0p_1_315um:3 28.1250
4 pin_inputiso0p_1_315um:3 pin_inputiso0p_1_315um:4 28.1250
5 pin_inputiso0p_1_315um:4 pin_inputiso0p_1_315um:5 28.1250
6 pin_inputiso0p_1_315um:5 pin_inputiso0p_1_315um:6 28.1250
7 pin_inputiso0p_1_315um:6 pin_inputiso0p_1_315um:7 28.1250
8 pin_inputiso0p_1_315um:7 pin_inputiso0p_1_315um:8 28.1250
9 pin_inputiso0p_1_315um:8 pin_inputiso0p_1_315um:9 28.1250
10 pin_inputiso0p_1_315um:9 rcv_inputiso0p_1_315um:D 28.1250
*END

*D_NET pin_inputiso1p_1_155um 0.351104
*CONN
*I drv_inputiso1p_1_155um:X O
*I rcv_inputiso1p_1_155um:D I
*CAP
1 drv_inputiso1p_1_155um:X 0.017555
2 pin_inputiso1p_1_155um:1 0.035110
3 pin_inputiso1p_1_155um:2 0.035110
4 pin_inputiso1p_1_155um:3 0.035110
5 pin_inputiso1p_1_155um:4 0.035110
6 pin_inputiso1p_1_155um:5 0.035110
7 pin_inputiso1p_1_155um:6 0.035110
8 pin_inputiso1p_1_155um:7 0.035110
9 pin_inputiso1p_1_155um:8 0.035110
10 pin_inputiso1p_1_155um:9 0.035110
11 rcv_inputiso1p_1_155um:D 0.017555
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

*D_NET pin_inputiso1p_1_315um 0.713534
*CONN
*I drv_inputiso1p_1_315um:X O
*I rcv_inputiso1p_1_315um:D I
*CAP
1 drv_inputiso1p_1_315um:X 0.035677
2 pin_inputiso1p_1_315um:1 0.071353
3 pin_inputiso1p_1_315um:2 0.071353
4 pin_inputiso1p_1_315um:3 0.071353
5 pin_inputiso1p_1_315um:4 0.071353
6 pin_inputiso1p_1_315um:5 0.071353
7 pin_inputiso1p_1_315um:6 0.071353
8 pin_inputiso1p_1_315um:7 0.071353
9 pin_inputiso1p_1_315um:8 0.071353
10 pin_inputiso1p_1_315um:9 0.071353
11 rcv_inputiso1p_1_315um:D 0.035677
*RES
1 drv_inputiso1p_1_315um:X pin_inputiso1p_1_315um:1 28.1250
2 pin_inputiso1p_1_315um:1 pin_inputiso1p_1_315um:2 28.1250
3 pin_inputiso1p_1_315um:2 pin_inputiso1p_1_315um:3 28.1250
4 pin_inputiso1p_1_315um:3 pin_inputiso1p_1_315um:4 28.1250
5 pin_inputiso1p_1_315um:4 pin_inputiso1p_1_315um:5 28.1250
6 pin_inputiso1p_1_315um:5 pin_inputiso1p_1_315um:6 28.1250
7 pin_inputiso1p_1_315um:6 pin_inputiso1p_1_315um:7 28.1250
8 pin_inputiso1p_1_315um:7 pin_inputiso1p_1_315um:8 28.1250
9 pin_inputiso1p_1_315um:8 pin_inputiso1p_1_315um:9 28.1250
10 pin_inputiso1p_1_315um:9 rcv_inputiso1p_1_315um:D 28.1250
*END

*D_NET pin_isobufsrc_1_75um 0.169889
*CONN
*I drv_isobufsrc_1_75um:X O
*I rcv_isobufsrc_1_75um:D I
*CAP
1 drv_isobufsrc_1_75um:X 0.008494
2 pin_isobufsrc_1_75um:1 0.016989
3 pin_isobufsrc_1_75um:2 0.016989
4 pin_isobufsrc_1_75um:3 0.016989
5 pin_isobufsrc_1_75um:4 0.016989
6 pin_isobufsrc_1_75um:5 0.016989
7 pin_isobufsrc_1_75um:6 0.016989
8 pin_isobufsrc_1_75um:7 0.016989
9 pin_isobufsrc_1_75um:8 0.016989
10 pin_isobufsrc_1_75um:9 0.016989
11 rcv_isobufsrc_1_75um:D 0.008494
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

*D_NET pin_isobufsrc_1_155um 0.351104
*CONN
*I drv_isobufsrc_1_155um:X O
*I rcv_isobufsrc_1_155um:D I
*CAP
1 drv_isobufsrc_1_155um:X 0.017555
2 pin_isobufsrc_1_155um:1 0.035110
3 pin_isobufsrc_1_155um:2 0.035110
4 pin_isobufsrc_1_155um:3 0.035110
5 pin_isobufsrc_1_155um:4 0.035110
6 pin_isobufsrc_1_155um:5 0.035110
7 pin_isobufsrc_1_155um:6 0.035110
8 pin_isobufsrc_1_155um:7 0.035110
9 pin_isobufsrc_1_155um:8 0.035110
10 pin_isobufsrc_1_155um:9 0.035110
11 rcv_isobufsrc_1_155um:D 0.017555
*RES
1 drv_isobufsrc_1_155um:X pin_isobufsrc_1_155um:1 13.8393
2 pin_isobufsrc_1_155um:1 pin_isobufsrc_1_155um:2 13.8393
3 pin_isobufsrc_1_155um:2 pin_isobufsrc_1_155um:3 13.8393
4 pin_isobufsrc_1_155um:3 pin_isobufsrc_1_155um:4 13.8393
5 pin_isobufsrc_1_155um:4 pin_isobufsrc_1_155um:5 13.8393
6 pin_isobufsrc_1_155um:5 pin_isobufsrc_1_155um:6 13.8393
7 pin_isobufsrc_1_155um:6 pin_isobufsrc_1_155um:7 13.8393
8 pin_isobufsrc_1_155um:7 pin_isobufsrc_1_155um:8 13.8393
9 pin_isobufsrc_1_155um:8 pin_isobufsrc_1_155um:9 13.8393
10 pin_isobufsrc_1_155um:9 rcv_isobufsrc_1_155um:D 13.8393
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

*D_NET pin_isobufsrc_8_865um 1.959388
*CONN
*I drv_isobufsrc_8_865um:X O
*I rcv_isobufsrc_8_865um:D I
*CAP
1 drv_isobufsrc_8_865um:X 0.097969
2 pin_isobufsrc_8_865um:1 0.195939
3 pin_isobufsrc_8_865um:2 0.195939
4 pin_isobufsrc_8_865um:3 0.195939
5 pin_isobufsrc_8_865um:4 0.195939
6 pin_isobufsrc_8_865um:5 0.195939
7 pin_isobufsrc_8_865um:6 0.195939
8 pin_isobufsrc_8_865um:7 0.195939
9 pin_isobufsrc_8_865um:8 0.195939
10 pin_isobufsrc_8_865um:9 0.195939
11 rcv_isobufsrc_8_865um:D 0.097969
*RES
1 drv_isobufsrc_8_865um:X pin_isobufsrc_8_865um:1 77.2321
2 pin_isobufsrc_8_865um:1 pin_isobufsrc_8_865um:2 77.2321
3 pin_isobufsrc_8_865um:2 pin_isobufsrc_8_865um:3 77.2321
4 pin_isobufsrc_8_865um:3 pin_isobufsrc_8_865um:4 77.2321
5 pin_isobufsrc_8_865um:4 pin_isobufsrc_8_865um:5 77.2321
6 pin_isobufsrc_8_865um:5 pin_isobufsrc_8_865um:6 77.2321
7 pin_isobufsrc_8_865um:6 pin_isobufsrc_8_865um:7 77.2321
8 pin_isobufsrc_8_865um:7 pin_isobufsrc_8_865um:8 77.2321
9 pin_isobufsrc_8_865um:8 pin_isobufsrc_8_865um:9 77.2321
10 pin_isobufsrc_8_865um:9 rcv_isobufsrc_8_865um:D 77.2321
*END

*D_NET pin_clkbufkapwr_4_485um 1.098616
*CONN
*I drv_clkbufkapwr_4_485um:X O
*I rcv_clkbufkapwr_4_485um:D I
*CAP
1 drv_clkbufkapwr_4_485um:X 0.054931
2 pin_clkbufkapwr_4_485um:1 0.109862
3 pin_clkbufkapwr_4_485um:2 0.109862
4 pin_clkbufkapwr_4_485um:3 0.109862
5 pin_clkbufkapwr_4_485um:4 0.109862
6 pin_clkbufkapwr_4_485um:5 0.109862
7 pin_clkbufkapwr_4_485um:6 0.109862
8 pin_clkbufkapwr_4_485um:7 0.109862
9 pin_clkbufkapwr_4_485um:8 0.109862
10 pin_clkbufkapwr_4_485um:9 0.109862
11 rcv_clkbufkapwr_4_485um:D 0.054931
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

*D_NET pin_clkbufkapwr_4_970um 2.197233
*CONN
*I drv_clkbufkapwr_4_970um:X O
*I rcv_clkbufkapwr_4_970um:D I
*CAP
1 drv_clkbufkapwr_4_970um:X 0.109862
2 pin_clkbufkapwr_4_970um:1 0.219723
3 pin_clkbufkapwr_4_970um:2 0.219723
4 pin_clkbufkapwr_4_970um:3 0.219723
5 pin_clkbufkapwr_4_970um:4 0.219723
6 pin_clkbufkapwr_4_970um:5 0.219723
7 pin_clkbufkapwr_4_970um:6 0.219723
8 pin_clkbufkapwr_4_970um:7 0.219723
9 pin_clkbufkapwr_4_970um:8 0.219723
10 pin_clkbufkapwr_4_970um:9 0.219723
11 rcv_clkbufkapwr_4_970um:D 0.109862
*RES
1 drv_clkbufkapwr_4_970um:X pin_clkbufkapwr_4_970um:1 86.6071
2 pin_clkbufkapwr_4_970um:1 pin_clkbufkapwr_4_970um:2 86.6071
3 pin_clkbufkapwr_4_970um:2 pin_clkbufkapwr_4_970um:3 86.6071
4 pin_clkbufkapwr_4_970um:3 pin_clkbufkapwr_4_970um:4 86.6071
5 pin_clkbufkapwr_4_970um:4 pin_clkbufkapwr_4_970um:5 86.6071
6 pin_clkbufkapwr_4_970um:5 pin_clkbufkapwr_4_970um:6 86.6071
7 pin_clkbufkapwr_4_970um:6 pin_clkbufkapwr_4_970um:7 86.6071
8 pin_clkbufkapwr_4_970um:7 pin_clkbufkapwr_4_970um:8 86.6071
9 pin_clkbufkapwr_4_970um:8 pin_clkbufkapwr_4_970um:9 86.6071
10 pin_clkbufkapwr_4_970um:9 rcv_clkbufkapwr_4_970um:D 86.6071
*END
