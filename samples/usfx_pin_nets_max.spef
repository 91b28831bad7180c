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
//   lpflow_inputiso0p_1: -0.1% (155 um rise) to +7.9% (315 um fall)
//   lpflow_inputiso1p_1: -0.1% (315 um rise) to +7.0% (315 um fall)
//   lpflow_isobufsrc_1: -0.1% (75 um rise) to +6.5% (155 um fall)
//   lpflow_isobufsrc_8: +0.0% (430 um rise) to +30.9% (865 um fall)
//   lpflow_clkbufkapwr_4: -0.1% (485 um rise) to +38.7% (970 um fall)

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

*D_NET pin_inputiso0p_1_155um 59.973263
*CONN
*I drv_inputiso0p_1_155um:X O
*I rcv_inputiso0p_1_155um:D I
*CAP
1 drv_inputiso0p_1_155um:X 2.998663
2 pin_inputiso0p_1_155um:1 5.997326
3 pin_inputiso0p_1_155um:2 5.997326
4 pin_inputiso0p_1_155um:3 5.997326
5 pin_inputiso0p_1_155um:4 5.997326
6 pin_inputiso0p_1_155um:5 5.997326
7 pin_inputiso0p_1_155um:6 5.997326
8 pin_inputiso0p_1_155um:7 5.997326
9 pin_inputiso0p_1_155um:8 5.997326
10 pin_inputiso0p_1_155um:9 5.997326
11 rcv_inputiso0p_1_155um:D 2.998663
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

*D_NET pin_inputiso0p_1_315um 119.518648
*CONN
*I drv_inputiso0p_1_315um:X O
*I rcv_inputiso0p_1_315um:D I
*CAP
1 drv_inputiso0p_1_315um:X 5.975932
2 pin_inputiso0p_1_315um:1 11.951865
3 pin_inputiso0p_1_315um:2 11.951865
4 pin_inputiso0p_1_315um:3 11.951865
5 pin_inputiso0p_1_315um:4 11.951865
6 pin_inputiso0p_1_315um:5 11.951865
7 pin_inputiso0p_1_315um:6 11.951865
8 pin_inputiso0p_1_315um:7 11.951865
9 pin_inputiso0p_1_315um:8 11.951865
10 pin_inputiso0p_1_315um:9 11.951865
11 rcv_inputiso0p_1_315um:D 5.975932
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

*D_NET pin_inputiso1p_1_155um 59.920422
*CONN
*I drv_inputiso1p_1_155um:X O
*I rcv_inputiso1p_1_155um:D I
*CAP
1 drv_inputiso1p_1_155um:X 2.996021
2 pin_inputiso1p_1_155um:1 5.992042
3 pin_inputiso1p_1_155um:2 5.992042
4 pin_inputiso1p_1_155um:3 5.992042
5 pin_inputiso1p_1_155um:4 5.992042
6 pin_inputiso1p_1_155um:5 5.992042
7 pin_inputiso1p_1_155um:6 5.992042
8 pin_inputiso1p_1_155um:7 5.992042
9 pin_inputiso1p_1_155um:8 5.992042
10 pin_inputiso1p_1_155um:9 5.992042
11 rcv_inputiso1p_1_155um:D 2.996021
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

*D_NET pin_inputiso1p_1_315um 119.482853
*CONN
*I drv_inputiso1p_1_315um:X O
*I rcv_inputiso1p_1_315um:D I
*CAP
1 drv_inputiso1p_1_315um:X 5.974143
2 pin_inputiso1p_1_315um:1 11.948285
3 pin_inputiso1p_1_315um:2 11.948285
4 pin_inputiso1p_1_315um:3 11.948285
5 pin_inputiso1p_1_315um:4 11.948285
6 pin_inputiso1p_1_315um:5 11.948285
7 pin_inputiso1p_1_315um:6 11.948285
8 pin_inputiso1p_1_315um:7 11.948285
9 pin_inputiso1p_1_315um:8 11.948285
10 pin_inputiso1p_1_315um:9 11.948285
11 rcv_inputiso1p_1_315um:D 5.974143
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

*D_NET pin_isobufsrc_1_75um 29.010798
*CONN
*I drv_isobufsrc_1_75um:X O
*I rcv_isobufsrc_1_75um:D I
*CAP
1 drv_isobufsrc_1_75um:X 1.450540
2 pin_isobufsrc_1_75um:1 2.901080
3 pin_isobufsrc_1_75um:2 2.901080
4 pin_isobufsrc_1_75um:3 2.901080
5 pin_isobufsrc_1_75um:4 2.901080
6 pin_isobufsrc_1_75um:5 2.901080
7 pin_isobufsrc_1_75um:6 2.901080
8 pin_isobufsrc_1_75um:7 2.901080
9 pin_isobufsrc_1_75um:8 2.901080
10 pin_isobufsrc_1_75um:9 2.901080
11 rcv_isobufsrc_1_75um:D 1.450540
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

*D_NET pin_isobufsrc_1_155um 59.374400
*CONN
*I drv_isobufsrc_1_155um:X O
*I rcv_isobufsrc_1_155um:D I
*CAP
1 drv_isobufsrc_1_155um:X 2.968720
2 pin_isobufsrc_1_155um:1 5.937440
3 pin_isobufsrc_1_155um:2 5.937440
4 pin_isobufsrc_1_155um:3 5.937440
5 pin_isobufsrc_1_155um:4 5.937440
6 pin_isobufsrc_1_155um:5 5.937440
7 pin_isobufsrc_1_155um:6 5.937440
8 pin_isobufsrc_1_155um:7 5.937440
9 pin_isobufsrc_1_155um:8 5.937440
10 pin_isobufsrc_1_155um:9 5.937440
11 rcv_isobufsrc_1_155um:D 2.968720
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

*D_NET pin_isobufsrc_8_430um 159.292213
*CONN
*I drv_isobufsrc_8_430um:X O
*I rcv_isobufsrc_8_430um:D I
*CAP
1 drv_isobufsrc_8_430um:X 7.964611
2 pin_isobufsrc_8_430um:1 15.929221
3 pin_isobufsrc_8_430um:2 15.929221
4 pin_isobufsrc_8_430um:3 15.929221
5 pin_isobufsrc_8_430um:4 15.929221
6 pin_isobufsrc_8_430um:5 15.929221
7 pin_isobufsrc_8_430um:6 15.929221
8 pin_isobufsrc_8_430um:7 15.929221
9 pin_isobufsrc_8_430um:8 15.929221
10 pin_isobufsrc_8_430um:9 15.929221
11 rcv_isobufsrc_8_430um:D 7.964611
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

*D_NET pin_isobufsrc_8_865um 309.919047
*CONN
*I drv_isobufsrc_8_865um:X O
*I rcv_isobufsrc_8_865um:D I
*CAP
1 drv_isobufsrc_8_865um:X 15.495952
2 pin_isobufsrc_8_865um:1 30.991905
3 pin_isobufsrc_8_865um:2 30.991905
4 pin_isobufsrc_8_865um:3 30.991905
5 pin_isobufsrc_8_865um:4 30.991905
6 pin_isobufsrc_8_865um:5 30.991905
7 pin_isobufsrc_8_865um:6 30.991905
8 pin_isobufsrc_8_865um:7 30.991905
9 pin_isobufsrc_8_865um:8 30.991905
10 pin_isobufsrc_8_865um:9 30.991905
11 rcv_isobufsrc_8_865um:D 15.495952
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

*D_NET pin_clkbufkapwr_4_485um 179.777025
*CONN
*I drv_clkbufkapwr_4_485um:X O
*I rcv_clkbufkapwr_4_485um:D I
*CAP
1 drv_clkbufkapwr_4_485um:X 8.988851
2 pin_clkbufkapwr_4_485um:1 17.977703
3 pin_clkbufkapwr_4_485um:2 17.977703
4 pin_clkbufkapwr_4_485um:3 17.977703
5 pin_clkbufkapwr_4_485um:4 17.977703
6 pin_clkbufkapwr_4_485um:5 17.977703
7 pin_clkbufkapwr_4_485um:6 17.977703
8 pin_clkbufkapwr_4_485um:7 17.977703
9 pin_clkbufkapwr_4_485um:8 17.977703
10 pin_clkbufkapwr_4_485um:9 17.977703
11 rcv_clkbufkapwr_4_485um:D 8.988851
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

*D_NET pin_clkbufkapwr_4_970um 344.783596
*CONN
*I drv_clkbufkapwr_4_970um:X O
*I rcv_clkbufkapwr_4_970um:D I
*CAP
1 drv_clkbufkapwr_4_970um:X 17.239180
2 pin_clkbufkapwr_4_970um:1 34.478360
3 pin_clkbufkapwr_4_970um:2 34.478360
4 pin_clkbufkapwr_4_970um:3 34.478360
5 pin_clkbufkapwr_4_970um:4 34.478360
6 pin_clkbufkapwr_4_970um:5 34.478360
7 pin_clkbufkapwr_4_970um:6 34.478360
8 pin_clkbufkapwr_4_970um:7 34.478360
9 pin_clkbufkapwr_4_970um:8 34.478360
10 pin_clkbufkapwr_4_970um:9 34.478360
11 rcv_clkbufkapwr_4_970um:D 17.239180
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
