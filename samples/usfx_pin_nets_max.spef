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
// Usfx max view (setup): each net's ground capacitance is Cg + SF*Cc (Cc to all its aggressors) with SF the larger
// fitted setup switch factor (SF) of its two edges (switch_factors.csv); capacitance knows no edge,
// so the other edge is pessimistic. This view's folded delay against the worst coupled delay
// (opposite switching, last crossing) at victim slew 400 ps, per driver (negative =
// optimistic for setup):
//   lpflow_inputiso0p_1: -0.2% (175 um rise two_near) to +8.0% (315 um fall one_far)
//   lpflow_inputiso1p_1: -0.2% (175 um rise two_near) to +7.0% (315 um fall one_far)
//   lpflow_isobufsrc_1: -0.1% (85 um rise two_far) to +6.5% (155 um fall)
// Left out of this file, each past a gate (their nets have no parasitics here):
//   pin_isobufsrc_8_430um: spef.max, worst +13.7%
//   pin_isobufsrc_8_865um: spef.max, worst +27.6%
//   pin_clkbufkapwr_4_485um: spef.max, worst +23.0%
//   pin_clkbufkapwr_4_970um: spef.max, worst +36.3%
//   pin_isobufsrc_8_430um_one_far: spef.max, worst +13.7%
//   pin_isobufsrc_8_865um_one_far: spef.max, worst +27.7%
//   pin_clkbufkapwr_4_485um_one_far: spef.max, worst +22.9%
//   pin_clkbufkapwr_4_970um_one_far: spef.max, worst +36.6%
//   pin_isobufsrc_8_240um_two_near: spef.max, worst +11.8%
//   pin_isobufsrc_8_485um_two_near: spef.max, worst +26.0%
//   pin_clkbufkapwr_4_285um_two_near: spef.max, worst +13.8%
//   pin_clkbufkapwr_4_570um_two_near: spef.max, worst +18.7%
//   pin_isobufsrc_8_240um_two_far: spef.max, worst +11.7%
//   pin_isobufsrc_8_485um_two_far: spef.max, worst +26.0%
//   pin_clkbufkapwr_4_285um_two_far: spef.max, worst +13.8%
//   pin_clkbufkapwr_4_570um_two_far: spef.max, worst +18.8%

*PORTS
in_inputiso0p_1_155um I
in_inputiso0p_1_315um I
in_inputiso1p_1_155um I
in_inputiso1p_1_315um I
in_isobufsrc_1_75um I
in_isobufsrc_1_155um I
in_inputiso0p_1_155um_one_far I
in_inputiso0p_1_315um_one_far I
in_inputiso1p_1_155um_one_far I
in_inputiso1p_1_315um_one_far I
in_isobufsrc_1_75um_one_far I
in_isobufsrc_1_155um_one_far I
in_inputiso0p_1_85um_two_near I
in_inputiso0p_1_175um_two_near I
in_inputiso1p_1_85um_two_near I
in_inputiso1p_1_175um_two_near I
in_isobufsrc_1_40um_two_near I
in_isobufsrc_1_85um_two_near I
in_inputiso0p_1_85um_two_far I
in_inputiso0p_1_175um_two_far I
in_inputiso1p_1_85um_two_far I
in_inputiso1p_1_175um_two_far I
in_isobufsrc_1_40um_two_far I
in_isobufsrc_1_85um_two_far I
sleep I
sleep_b I
q_inputiso0p_1_155um O
q_inputiso0p_1_315um O
q_inputiso1p_1_155um O
q_inputiso1p_1_315um O
q_isobufsrc_1_75um O
q_isobufsrc_1_155um O
q_inputiso0p_1_155um_one_far O
q_inputiso0p_1_315um_one_far O
q_inputiso1p_1_155um_one_far O
q_inputiso1p_1_315um_one_far O
q_isobufsrc_1_75um_one_far O
q_isobufsrc_1_155um_one_far O
q_inputiso0p_1_85um_two_near O
q_inputiso0p_1_175um_two_near O
q_inputiso1p_1_85um_two_near O
q_inputiso1p_1_175um_two_near O
q_isobufsrc_1_40um_two_near O
q_isobufsrc_1_85um_two_near O
q_inputiso0p_1_85um_two_far O
q_inputiso0p_1_175um_two_far O
q_inputiso1p_1_85um_two_far O
q_inputiso1p_1_175um_two_far O
q_isobufsrc_1_40um_two_far O
q_isobufsrc_1_85um_two_far O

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

*D_NET pin_inputiso0p_1_155um_one_far 59.973263
*CONN
*I drv_inputiso0p_1_155um_one_far:X O
*I rcv_inputiso0p_1_155um_one_far:D I
*CAP
1 drv_inputiso0p_1_155um_one_far:X 2.998663
2 pin_inputiso0p_1_155um_one_far:1 5.997326
3 pin_inputiso0p_1_155um_one_far:2 5.997326
4 pin_inputiso0p_1_155um_one_far:3 5.997326
5 pin_inputiso0p_1_155um_one_far:4 5.997326
6 pin_inputiso0p_1_155um_one_far:5 5.997326
7 pin_inputiso0p_1_155um_one_far:6 5.997326
8 pin_inputiso0p_1_155um_one_far:7 5.997326
9 pin_inputiso0p_1_155um_one_far:8 5.997326
10 pin_inputiso0p_1_155um_one_far:9 5.997326
11 rcv_inputiso0p_1_155um_one_far:D 2.998663
*RES
1 drv_inputiso0p_1_155um_one_far:X pin_inputiso0p_1_155um_one_far:1 13.8393
2 pin_inputiso0p_1_155um_one_far:1 pin_inputiso0p_1_155um_one_far:2 13.8393
3 pin_inputiso0p_1_155um_one_far:2 pin_inputiso0p_1_155um_one_far:3 13.8393
4 pin_inputiso0p_1_155um_one_far:3 pin_inputiso0p_1_155um_one_far:4 13.8393
5 pin_inputiso0p_1_155um_one_far:4 pin_inputiso0p_1_155um_one_far:5 13.8393
6 pin_inputiso0p_1_155um_one_far:5 pin_inputiso0p_1_155um_one_far:6 13.8393
7 pin_inputiso0p_1_155um_one_far:6 pin_inputiso0p_1_155um_one_far:7 13.8393
8 pin_inputiso0p_1_155um_one_far:7 pin_inputiso0p_1_155um_one_far:8 13.8393
9 pin_inputiso0p_1_155um_one_far:8 pin_inputiso0p_1_155um_one_far:9 13.8393
10 pin_inputiso0p_1_155um_one_far:9 rcv_inputiso0p_1_155um_one_far:D 13.8393
*END

*D_NET pin_inputiso0p_1_315um_one_far 119.590239
*CONN
*I drv_inputiso0p_1_315um_one_far:X O
*I rcv_inputiso0p_1_315um_one_far:D I
*CAP
1 drv_inputiso0p_1_315um_one_far:X 5.979512
2 pin_inputiso0p_1_315um_one_far:1 11.959024
3 pin_inputiso0p_1_315um_one_far:2 11.959024
4 pin_inputiso0p_1_315um_one_far:3 11.959024
5 pin_inputiso0p_1_315um_one_far:4 11.959024
6 pin_inputiso0p_1_315um_one_far:5 11.959024
7 pin_inputiso0p_1_315um_one_far:6 11.959024
8 pin_inputiso0p_1_315um_one_far:7 11.959024
9 pin_inputiso0p_1_315um_one_far:8 11.959024
10 pin_inputiso0p_1_315um_one_far:9 11.959024
11 rcv_inputiso0p_1_315um_one_far:D 5.979512
*RES
1 drv_inputiso0p_1_315um_one_far:X pin_inputiso0p_1_315um_one_far:1 28.1250
2 pin_inputiso0p_1_315um_one_far:1 pin_inputiso0p_1_315um_one_far:2 28.1250
3 pin_inputiso0p_1_315um_one_far:2 pin_inputiso0p_1_315um_one_far:3 28.1250
4 pin_inputiso0p_1_315um_one_far:3 pin_inputiso0p_1_315um_one_far:4 28.1250
5 pin_inputiso0p_1_315um_one_far:4 pin_inputiso0p_1_315um_one_far:5 28.1250
6 pin_inputiso0p_1_315um_one_far:5 pin_inputiso0p_1_315um_one_far:6 28.1250
7 pin_inputiso0p_1_315um_one_far:6 pin_inputiso0p_1_315um_one_far:7 28.1250
8 pin_inputiso0p_1_315um_one_far:7 pin_inputiso0p_1_315um_one_far:8 28.1250
9 pin_inputiso0p_1_315um_one_far:8 pin_inputiso0p_1_315um_one_far:9 28.1250
10 pin_inputiso0p_1_315um_one_far:9 rcv_inputiso0p_1_315um_one_far:D 28.1250
*END

*D_NET pin_inputiso1p_1_155um_one_far 59.920422
*CONN
*I drv_inputiso1p_1_155um_one_far:X O
*I rcv_inputiso1p_1_155um_one_far:D I
*CAP
1 drv_inputiso1p_1_155um_one_far:X 2.996021
2 pin_inputiso1p_1_155um_one_far:1 5.992042
3 pin_inputiso1p_1_155um_one_far:2 5.992042
4 pin_inputiso1p_1_155um_one_far:3 5.992042
5 pin_inputiso1p_1_155um_one_far:4 5.992042
6 pin_inputiso1p_1_155um_one_far:5 5.992042
7 pin_inputiso1p_1_155um_one_far:6 5.992042
8 pin_inputiso1p_1_155um_one_far:7 5.992042
9 pin_inputiso1p_1_155um_one_far:8 5.992042
10 pin_inputiso1p_1_155um_one_far:9 5.992042
11 rcv_inputiso1p_1_155um_one_far:D 2.996021
*RES
1 drv_inputiso1p_1_155um_one_far:X pin_inputiso1p_1_155um_one_far:1 13.8393
2 pin_inputiso1p_1_155um_one_far:1 pin_inputiso1p_1_155um_one_far:2 13.8393
3 pin_inputiso1p_1_155um_one_far:2 pin_inputiso1p_1_155um_one_far:3 13.8393
4 pin_inputiso1p_1_155um_one_far:3 pin_inputiso1p_1_155um_one_far:4 13.8393
5 pin_inputiso1p_1_155um_one_far:4 pin_inputiso1p_1_155um_one_far:5 13.8393
6 pin_inputiso1p_1_155um_one_far:5 pin_inputiso1p_1_155um_one_far:6 13.8393
7 pin_inputiso1p_1_155um_one_far:6 pin_inputiso1p_1_155um_one_far:7 13.8393
8 pin_inputiso1p_1_155um_one_far:7 pin_inputiso1p_1_155um_one_far:8 13.8393
9 pin_inputiso1p_1_155um_one_far:8 pin_inputiso1p_1_155um_one_far:9 13.8393
10 pin_inputiso1p_1_155um_one_far:9 rcv_inputiso1p_1_155um_one_far:D 13.8393
*END

*D_NET pin_inputiso1p_1_315um_one_far 119.518648
*CONN
*I drv_inputiso1p_1_315um_one_far:X O
*I rcv_inputiso1p_1_315um_one_far:D I
*CAP
1 drv_inputiso1p_1_315um_one_far:X 5.975932
2 pin_inputiso1p_1_315um_one_far:1 11.951865
3 pin_inputiso1p_1_315um_one_far:2 11.951865
4 pin_inputiso1p_1_315um_one_far:3 11.951865
5 pin_inputiso1p_1_315um_one_far:4 11.951865
6 pin_inputiso1p_1_315um_one_far:5 11.951865
7 pin_inputiso1p_1_315um_one_far:6 11.951865
8 pin_inputiso1p_1_315um_one_far:7 11.951865
9 pin_inputiso1p_1_315um_one_far:8 11.951865
10 pin_inputiso1p_1_315um_one_far:9 11.951865
11 rcv_inputiso1p_1_315um_one_far:D 5.975932
*RES
1 drv_inputiso1p_1_315um_one_far:X pin_inputiso1p_1_315um_one_far:1 28.1250
2 pin_inputiso1p_1_315um_one_far:1 pin_inputiso1p_1_315um_one_far:2 28.1250
3 pin_inputiso1p_1_315um_one_far:2 pin_inputiso1p_1_315um_one_far:3 28.1250
4 pin_inputiso1p_1_315um_one_far:3 pin_inputiso1p_1_315um_one_far:4 28.1250
5 pin_inputiso1p_1_315um_one_far:4 pin_inputiso1p_1_315um_one_far:5 28.1250
6 pin_inputiso1p_1_315um_one_far:5 pin_inputiso1p_1_315um_one_far:6 28.1250
7 pin_inputiso1p_1_315um_one_far:6 pin_inputiso1p_1_315um_one_far:7 28.1250
8 pin_inputiso1p_1_315um_one_far:7 pin_inputiso1p_1_315um_one_far:8 28.1250
9 pin_inputiso1p_1_315um_one_far:8 pin_inputiso1p_1_315um_one_far:9 28.1250
10 pin_inputiso1p_1_315um_one_far:9 rcv_inputiso1p_1_315um_one_far:D 28.1250
*END

*D_NET pin_isobufsrc_1_75um_one_far 29.019321
*CONN
*I drv_isobufsrc_1_75um_one_far:X O
*I rcv_isobufsrc_1_75um_one_far:D I
*CAP
1 drv_isobufsrc_1_75um_one_far:X 1.450966
2 pin_isobufsrc_1_75um_one_far:1 2.901932
3 pin_isobufsrc_1_75um_one_far:2 2.901932
4 pin_isobufsrc_1_75um_one_far:3 2.901932
5 pin_isobufsrc_1_75um_one_far:4 2.901932
6 pin_isobufsrc_1_75um_one_far:5 2.901932
7 pin_isobufsrc_1_75um_one_far:6 2.901932
8 pin_isobufsrc_1_75um_one_far:7 2.901932
9 pin_isobufsrc_1_75um_one_far:8 2.901932
10 pin_isobufsrc_1_75um_one_far:9 2.901932
11 rcv_isobufsrc_1_75um_one_far:D 1.450966
*RES
1 drv_isobufsrc_1_75um_one_far:X pin_isobufsrc_1_75um_one_far:1 6.6964
2 pin_isobufsrc_1_75um_one_far:1 pin_isobufsrc_1_75um_one_far:2 6.6964
3 pin_isobufsrc_1_75um_one_far:2 pin_isobufsrc_1_75um_one_far:3 6.6964
4 pin_isobufsrc_1_75um_one_far:3 pin_isobufsrc_1_75um_one_far:4 6.6964
5 pin_isobufsrc_1_75um_one_far:4 pin_isobufsrc_1_75um_one_far:5 6.6964
6 pin_isobufsrc_1_75um_one_far:5 pin_isobufsrc_1_75um_one_far:6 6.6964
7 pin_isobufsrc_1_75um_one_far:6 pin_isobufsrc_1_75um_one_far:7 6.6964
8 pin_isobufsrc_1_75um_one_far:7 pin_isobufsrc_1_75um_one_far:8 6.6964
9 pin_isobufsrc_1_75um_one_far:8 pin_isobufsrc_1_75um_one_far:9 6.6964
10 pin_isobufsrc_1_75um_one_far:9 rcv_isobufsrc_1_75um_one_far:D 6.6964
*END

*D_NET pin_isobufsrc_1_155um_one_far 59.356786
*CONN
*I drv_isobufsrc_1_155um_one_far:X O
*I rcv_isobufsrc_1_155um_one_far:D I
*CAP
1 drv_isobufsrc_1_155um_one_far:X 2.967839
2 pin_isobufsrc_1_155um_one_far:1 5.935679
3 pin_isobufsrc_1_155um_one_far:2 5.935679
4 pin_isobufsrc_1_155um_one_far:3 5.935679
5 pin_isobufsrc_1_155um_one_far:4 5.935679
6 pin_isobufsrc_1_155um_one_far:5 5.935679
7 pin_isobufsrc_1_155um_one_far:6 5.935679
8 pin_isobufsrc_1_155um_one_far:7 5.935679
9 pin_isobufsrc_1_155um_one_far:8 5.935679
10 pin_isobufsrc_1_155um_one_far:9 5.935679
11 rcv_isobufsrc_1_155um_one_far:D 2.967839
*RES
1 drv_isobufsrc_1_155um_one_far:X pin_isobufsrc_1_155um_one_far:1 13.8393
2 pin_isobufsrc_1_155um_one_far:1 pin_isobufsrc_1_155um_one_far:2 13.8393
3 pin_isobufsrc_1_155um_one_far:2 pin_isobufsrc_1_155um_one_far:3 13.8393
4 pin_isobufsrc_1_155um_one_far:3 pin_isobufsrc_1_155um_one_far:4 13.8393
5 pin_isobufsrc_1_155um_one_far:4 pin_isobufsrc_1_155um_one_far:5 13.8393
6 pin_isobufsrc_1_155um_one_far:5 pin_isobufsrc_1_155um_one_far:6 13.8393
7 pin_isobufsrc_1_155um_one_far:6 pin_isobufsrc_1_155um_one_far:7 13.8393
8 pin_isobufsrc_1_155um_one_far:7 pin_isobufsrc_1_155um_one_far:8 13.8393
9 pin_isobufsrc_1_155um_one_far:8 pin_isobufsrc_1_155um_one_far:9 13.8393
10 pin_isobufsrc_1_155um_one_far:9 rcv_isobufsrc_1_155um_one_far:D 13.8393
*END

*D_NET pin_inputiso0p_1_85um_two_near 57.685830
*CONN
*I drv_inputiso0p_1_85um_two_near:X O
*I rcv_inputiso0p_1_85um_two_near:D I
*CAP
1 drv_inputiso0p_1_85um_two_near:X 2.884292
2 pin_inputiso0p_1_85um_two_near:1 5.768583
3 pin_inputiso0p_1_85um_two_near:2 5.768583
4 pin_inputiso0p_1_85um_two_near:3 5.768583
5 pin_inputiso0p_1_85um_two_near:4 5.768583
6 pin_inputiso0p_1_85um_two_near:5 5.768583
7 pin_inputiso0p_1_85um_two_near:6 5.768583
8 pin_inputiso0p_1_85um_two_near:7 5.768583
9 pin_inputiso0p_1_85um_two_near:8 5.768583
10 pin_inputiso0p_1_85um_two_near:9 5.768583
11 rcv_inputiso0p_1_85um_two_near:D 2.884292
*RES
1 drv_inputiso0p_1_85um_two_near:X pin_inputiso0p_1_85um_two_near:1 7.5893
2 pin_inputiso0p_1_85um_two_near:1 pin_inputiso0p_1_85um_two_near:2 7.5893
3 pin_inputiso0p_1_85um_two_near:2 pin_inputiso0p_1_85um_two_near:3 7.5893
4 pin_inputiso0p_1_85um_two_near:3 pin_inputiso0p_1_85um_two_near:4 7.5893
5 pin_inputiso0p_1_85um_two_near:4 pin_inputiso0p_1_85um_two_near:5 7.5893
6 pin_inputiso0p_1_85um_two_near:5 pin_inputiso0p_1_85um_two_near:6 7.5893
7 pin_inputiso0p_1_85um_two_near:6 pin_inputiso0p_1_85um_two_near:7 7.5893
8 pin_inputiso0p_1_85um_two_near:7 pin_inputiso0p_1_85um_two_near:8 7.5893
9 pin_inputiso0p_1_85um_two_near:8 pin_inputiso0p_1_85um_two_near:9 7.5893
10 pin_inputiso0p_1_85um_two_near:9 rcv_inputiso0p_1_85um_two_near:D 7.5893
*END

*D_NET pin_inputiso0p_1_175um_two_near 116.020626
*CONN
*I drv_inputiso0p_1_175um_two_near:X O
*I rcv_inputiso0p_1_175um_two_near:D I
*CAP
1 drv_inputiso0p_1_175um_two_near:X 5.801031
2 pin_inputiso0p_1_175um_two_near:1 11.602063
3 pin_inputiso0p_1_175um_two_near:2 11.602063
4 pin_inputiso0p_1_175um_two_near:3 11.602063
5 pin_inputiso0p_1_175um_two_near:4 11.602063
6 pin_inputiso0p_1_175um_two_near:5 11.602063
7 pin_inputiso0p_1_175um_two_near:6 11.602063
8 pin_inputiso0p_1_175um_two_near:7 11.602063
9 pin_inputiso0p_1_175um_two_near:8 11.602063
10 pin_inputiso0p_1_175um_two_near:9 11.602063
11 rcv_inputiso0p_1_175um_two_near:D 5.801031
*RES
1 drv_inputiso0p_1_175um_two_near:X pin_inputiso0p_1_175um_two_near:1 15.6250
2 pin_inputiso0p_1_175um_two_near:1 pin_inputiso0p_1_175um_two_near:2 15.6250
3 pin_inputiso0p_1_175um_two_near:2 pin_inputiso0p_1_175um_two_near:3 15.6250
4 pin_inputiso0p_1_175um_two_near:3 pin_inputiso0p_1_175um_two_near:4 15.6250
5 pin_inputiso0p_1_175um_two_near:4 pin_inputiso0p_1_175um_two_near:5 15.6250
6 pin_inputiso0p_1_175um_two_near:5 pin_inputiso0p_1_175um_two_near:6 15.6250
7 pin_inputiso0p_1_175um_two_near:6 pin_inputiso0p_1_175um_two_near:7 15.6250
8 pin_inputiso0p_1_175um_two_near:7 pin_inputiso0p_1_175um_two_near:8 15.6250
9 pin_inputiso0p_1_175um_two_near:8 pin_inputiso0p_1_175um_two_near:9 15.6250
10 pin_inputiso0p_1_175um_two_near:9 rcv_inputiso0p_1_175um_two_near:D 15.6250
*END

*D_NET pin_inputiso1p_1_85um_two_near 57.627876
*CONN
*I drv_inputiso1p_1_85um_two_near:X O
*I rcv_inputiso1p_1_85um_two_near:D I
*CAP
1 drv_inputiso1p_1_85um_two_near:X 2.881394
2 pin_inputiso1p_1_85um_two_near:1 5.762788
3 pin_inputiso1p_1_85um_two_near:2 5.762788
4 pin_inputiso1p_1_85um_two_near:3 5.762788
5 pin_inputiso1p_1_85um_two_near:4 5.762788
6 pin_inputiso1p_1_85um_two_near:5 5.762788
7 pin_inputiso1p_1_85um_two_near:6 5.762788
8 pin_inputiso1p_1_85um_two_near:7 5.762788
9 pin_inputiso1p_1_85um_two_near:8 5.762788
10 pin_inputiso1p_1_85um_two_near:9 5.762788
11 rcv_inputiso1p_1_85um_two_near:D 2.881394
*RES
1 drv_inputiso1p_1_85um_two_near:X pin_inputiso1p_1_85um_two_near:1 7.5893
2 pin_inputiso1p_1_85um_two_near:1 pin_inputiso1p_1_85um_two_near:2 7.5893
3 pin_inputiso1p_1_85um_two_near:2 pin_inputiso1p_1_85um_two_near:3 7.5893
4 pin_inputiso1p_1_85um_two_near:3 pin_inputiso1p_1_85um_two_near:4 7.5893
5 pin_inputiso1p_1_85um_two_near:4 pin_inputiso1p_1_85um_two_near:5 7.5893
6 pin_inputiso1p_1_85um_two_near:5 pin_inputiso1p_1_85um_two_near:6 7.5893
7 pin_inputiso1p_1_85um_two_near:6 pin_inputiso1p_1_85um_two_near:7 7.5893
8 pin_inputiso1p_1_85um_two_near:7 pin_inputiso1p_1_85um_two_near:8 7.5893
9 pin_inputiso1p_1_85um_two_near:8 pin_inputiso1p_1_85um_two_near:9 7.5893
10 pin_inputiso1p_1_85um_two_near:9 rcv_inputiso1p_1_85um_two_near:D 7.5893
*END

*D_NET pin_inputiso1p_1_175um_two_near 115.901308
*CONN
*I drv_inputiso1p_1_175um_two_near:X O
*I rcv_inputiso1p_1_175um_two_near:D I
*CAP
1 drv_inputiso1p_1_175um_two_near:X 5.795065
2 pin_inputiso1p_1_175um_two_near:1 11.590131
3 pin_inputiso1p_1_175um_two_near:2 11.590131
4 pin_inputiso1p_1_175um_two_near:3 11.590131
5 pin_inputiso1p_1_175um_two_near:4 11.590131
6 pin_inputiso1p_1_175um_two_near:5 11.590131
7 pin_inputiso1p_1_175um_two_near:6 11.590131
8 pin_inputiso1p_1_175um_two_near:7 11.590131
9 pin_inputiso1p_1_175um_two_near:8 11.590131
10 pin_inputiso1p_1_175um_two_near:9 11.590131
11 rcv_inputiso1p_1_175um_two_near:D 5.795065
*RES
1 drv_inputiso1p_1_175um_two_near:X pin_inputiso1p_1_175um_two_near:1 15.6250
2 pin_inputiso1p_1_175um_two_near:1 pin_inputiso1p_1_175um_two_near:2 15.6250
3 pin_inputiso1p_1_175um_two_near:2 pin_inputiso1p_1_175um_two_near:3 15.6250
4 pin_inputiso1p_1_175um_two_near:3 pin_inputiso1p_1_175um_two_near:4 15.6250
5 pin_inputiso1p_1_175um_two_near:4 pin_inputiso1p_1_175um_two_near:5 15.6250
6 pin_inputiso1p_1_175um_two_near:5 pin_inputiso1p_1_175um_two_near:6 15.6250
7 pin_inputiso1p_1_175um_two_near:6 pin_inputiso1p_1_175um_two_near:7 15.6250
8 pin_inputiso1p_1_175um_two_near:7 pin_inputiso1p_1_175um_two_near:8 15.6250
9 pin_inputiso1p_1_175um_two_near:8 pin_inputiso1p_1_175um_two_near:9 15.6250
10 pin_inputiso1p_1_175um_two_near:9 rcv_inputiso1p_1_175um_two_near:D 15.6250
*END

*D_NET pin_isobufsrc_1_40um_two_near 27.337182
*CONN
*I drv_isobufsrc_1_40um_two_near:X O
*I rcv_isobufsrc_1_40um_two_near:D I
*CAP
1 drv_isobufsrc_1_40um_two_near:X 1.366859
2 pin_isobufsrc_1_40um_two_near:1 2.733718
3 pin_isobufsrc_1_40um_two_near:2 2.733718
4 pin_isobufsrc_1_40um_two_near:3 2.733718
5 pin_isobufsrc_1_40um_two_near:4 2.733718
6 pin_isobufsrc_1_40um_two_near:5 2.733718
7 pin_isobufsrc_1_40um_two_near:6 2.733718
8 pin_isobufsrc_1_40um_two_near:7 2.733718
9 pin_isobufsrc_1_40um_two_near:8 2.733718
10 pin_isobufsrc_1_40um_two_near:9 2.733718
11 rcv_isobufsrc_1_40um_two_near:D 1.366859
*RES
1 drv_isobufsrc_1_40um_two_near:X pin_isobufsrc_1_40um_two_near:1 3.5714
2 pin_isobufsrc_1_40um_two_near:1 pin_isobufsrc_1_40um_two_near:2 3.5714
3 pin_isobufsrc_1_40um_two_near:2 pin_isobufsrc_1_40um_two_near:3 3.5714
4 pin_isobufsrc_1_40um_two_near:3 pin_isobufsrc_1_40um_two_near:4 3.5714
5 pin_isobufsrc_1_40um_two_near:4 pin_isobufsrc_1_40um_two_near:5 3.5714
6 pin_isobufsrc_1_40um_two_near:5 pin_isobufsrc_1_40um_two_near:6 3.5714
7 pin_isobufsrc_1_40um_two_near:6 pin_isobufsrc_1_40um_two_near:7 3.5714
8 pin_isobufsrc_1_40um_two_near:7 pin_isobufsrc_1_40um_two_near:8 3.5714
9 pin_isobufsrc_1_40um_two_near:8 pin_isobufsrc_1_40um_two_near:9 3.5714
10 pin_isobufsrc_1_40um_two_near:9 rcv_isobufsrc_1_40um_two_near:D 3.5714
*END

*D_NET pin_isobufsrc_1_85um_two_near 57.280148
*CONN
*I drv_isobufsrc_1_85um_two_near:X O
*I rcv_isobufsrc_1_85um_two_near:D I
*CAP
1 drv_isobufsrc_1_85um_two_near:X 2.864007
2 pin_isobufsrc_1_85um_two_near:1 5.728015
3 pin_isobufsrc_1_85um_two_near:2 5.728015
4 pin_isobufsrc_1_85um_two_near:3 5.728015
5 pin_isobufsrc_1_85um_two_near:4 5.728015
6 pin_isobufsrc_1_85um_two_near:5 5.728015
7 pin_isobufsrc_1_85um_two_near:6 5.728015
8 pin_isobufsrc_1_85um_two_near:7 5.728015
9 pin_isobufsrc_1_85um_two_near:8 5.728015
10 pin_isobufsrc_1_85um_two_near:9 5.728015
11 rcv_isobufsrc_1_85um_two_near:D 2.864007
*RES
1 drv_isobufsrc_1_85um_two_near:X pin_isobufsrc_1_85um_two_near:1 7.5893
2 pin_isobufsrc_1_85um_two_near:1 pin_isobufsrc_1_85um_two_near:2 7.5893
3 pin_isobufsrc_1_85um_two_near:2 pin_isobufsrc_1_85um_two_near:3 7.5893
4 pin_isobufsrc_1_85um_two_near:3 pin_isobufsrc_1_85um_two_near:4 7.5893
5 pin_isobufsrc_1_85um_two_near:4 pin_isobufsrc_1_85um_two_near:5 7.5893
6 pin_isobufsrc_1_85um_two_near:5 pin_isobufsrc_1_85um_two_near:6 7.5893
7 pin_isobufsrc_1_85um_two_near:6 pin_isobufsrc_1_85um_two_near:7 7.5893
8 pin_isobufsrc_1_85um_two_near:7 pin_isobufsrc_1_85um_two_near:8 7.5893
9 pin_isobufsrc_1_85um_two_near:8 pin_isobufsrc_1_85um_two_near:9 7.5893
10 pin_isobufsrc_1_85um_two_near:9 rcv_isobufsrc_1_85um_two_near:D 7.5893
*END

*D_NET pin_inputiso0p_1_85um_two_far 57.705148
*CONN
*I drv_inputiso0p_1_85um_two_far:X O
*I rcv_inputiso0p_1_85um_two_far:D I
*CAP
1 drv_inputiso0p_1_85um_two_far:X 2.885257
2 pin_inputiso0p_1_85um_two_far:1 5.770515
3 pin_inputiso0p_1_85um_two_far:2 5.770515
4 pin_inputiso0p_1_85um_two_far:3 5.770515
5 pin_inputiso0p_1_85um_two_far:4 5.770515
6 pin_inputiso0p_1_85um_two_far:5 5.770515
7 pin_inputiso0p_1_85um_two_far:6 5.770515
8 pin_inputiso0p_1_85um_two_far:7 5.770515
9 pin_inputiso0p_1_85um_two_far:8 5.770515
10 pin_inputiso0p_1_85um_two_far:9 5.770515
11 rcv_inputiso0p_1_85um_two_far:D 2.885257
*RES
1 drv_inputiso0p_1_85um_two_far:X pin_inputiso0p_1_85um_two_far:1 7.5893
2 pin_inputiso0p_1_85um_two_far:1 pin_inputiso0p_1_85um_two_far:2 7.5893
3 pin_inputiso0p_1_85um_two_far:2 pin_inputiso0p_1_85um_two_far:3 7.5893
4 pin_inputiso0p_1_85um_two_far:3 pin_inputiso0p_1_85um_two_far:4 7.5893
5 pin_inputiso0p_1_85um_two_far:4 pin_inputiso0p_1_85um_two_far:5 7.5893
6 pin_inputiso0p_1_85um_two_far:5 pin_inputiso0p_1_85um_two_far:6 7.5893
7 pin_inputiso0p_1_85um_two_far:6 pin_inputiso0p_1_85um_two_far:7 7.5893
8 pin_inputiso0p_1_85um_two_far:7 pin_inputiso0p_1_85um_two_far:8 7.5893
9 pin_inputiso0p_1_85um_two_far:8 pin_inputiso0p_1_85um_two_far:9 7.5893
10 pin_inputiso0p_1_85um_two_far:9 rcv_inputiso0p_1_85um_two_far:D 7.5893
*END

*D_NET pin_inputiso0p_1_175um_two_far 116.020626
*CONN
*I drv_inputiso0p_1_175um_two_far:X O
*I rcv_inputiso0p_1_175um_two_far:D I
*CAP
1 drv_inputiso0p_1_175um_two_far:X 5.801031
2 pin_inputiso0p_1_175um_two_far:1 11.602063
3 pin_inputiso0p_1_175um_two_far:2 11.602063
4 pin_inputiso0p_1_175um_two_far:3 11.602063
5 pin_inputiso0p_1_175um_two_far:4 11.602063
6 pin_inputiso0p_1_175um_two_far:5 11.602063
7 pin_inputiso0p_1_175um_two_far:6 11.602063
8 pin_inputiso0p_1_175um_two_far:7 11.602063
9 pin_inputiso0p_1_175um_two_far:8 11.602063
10 pin_inputiso0p_1_175um_two_far:9 11.602063
11 rcv_inputiso0p_1_175um_two_far:D 5.801031
*RES
1 drv_inputiso0p_1_175um_two_far:X pin_inputiso0p_1_175um_two_far:1 15.6250
2 pin_inputiso0p_1_175um_two_far:1 pin_inputiso0p_1_175um_two_far:2 15.6250
3 pin_inputiso0p_1_175um_two_far:2 pin_inputiso0p_1_175um_two_far:3 15.6250
4 pin_inputiso0p_1_175um_two_far:3 pin_inputiso0p_1_175um_two_far:4 15.6250
5 pin_inputiso0p_1_175um_two_far:4 pin_inputiso0p_1_175um_two_far:5 15.6250
6 pin_inputiso0p_1_175um_two_far:5 pin_inputiso0p_1_175um_two_far:6 15.6250
7 pin_inputiso0p_1_175um_two_far:6 pin_inputiso0p_1_175um_two_far:7 15.6250
8 pin_inputiso0p_1_175um_two_far:7 pin_inputiso0p_1_175um_two_far:8 15.6250
9 pin_inputiso0p_1_175um_two_far:8 pin_inputiso0p_1_175um_two_far:9 15.6250
10 pin_inputiso0p_1_175um_two_far:9 rcv_inputiso0p_1_175um_two_far:D 15.6250
*END

*D_NET pin_inputiso1p_1_85um_two_far 57.627876
*CONN
*I drv_inputiso1p_1_85um_two_far:X O
*I rcv_inputiso1p_1_85um_two_far:D I
*CAP
1 drv_inputiso1p_1_85um_two_far:X 2.881394
2 pin_inputiso1p_1_85um_two_far:1 5.762788
3 pin_inputiso1p_1_85um_two_far:2 5.762788
4 pin_inputiso1p_1_85um_two_far:3 5.762788
5 pin_inputiso1p_1_85um_two_far:4 5.762788
6 pin_inputiso1p_1_85um_two_far:5 5.762788
7 pin_inputiso1p_1_85um_two_far:6 5.762788
8 pin_inputiso1p_1_85um_two_far:7 5.762788
9 pin_inputiso1p_1_85um_two_far:8 5.762788
10 pin_inputiso1p_1_85um_two_far:9 5.762788
11 rcv_inputiso1p_1_85um_two_far:D 2.881394
*RES
1 drv_inputiso1p_1_85um_two_far:X pin_inputiso1p_1_85um_two_far:1 7.5893
2 pin_inputiso1p_1_85um_two_far:1 pin_inputiso1p_1_85um_two_far:2 7.5893
3 pin_inputiso1p_1_85um_two_far:2 pin_inputiso1p_1_85um_two_far:3 7.5893
4 pin_inputiso1p_1_85um_two_far:3 pin_inputiso1p_1_85um_two_far:4 7.5893
5 pin_inputiso1p_1_85um_two_far:4 pin_inputiso1p_1_85um_two_far:5 7.5893
6 pin_inputiso1p_1_85um_two_far:5 pin_inputiso1p_1_85um_two_far:6 7.5893
7 pin_inputiso1p_1_85um_two_far:6 pin_inputiso1p_1_85um_two_far:7 7.5893
8 pin_inputiso1p_1_85um_two_far:7 pin_inputiso1p_1_85um_two_far:8 7.5893
9 pin_inputiso1p_1_85um_two_far:8 pin_inputiso1p_1_85um_two_far:9 7.5893
10 pin_inputiso1p_1_85um_two_far:9 rcv_inputiso1p_1_85um_two_far:D 7.5893
*END

*D_NET pin_inputiso1p_1_175um_two_far 115.901308
*CONN
*I drv_inputiso1p_1_175um_two_far:X O
*I rcv_inputiso1p_1_175um_two_far:D I
*CAP
1 drv_inputiso1p_1_175um_two_far:X 5.795065
2 pin_inputiso1p_1_175um_two_far:1 11.590131
3 pin_inputiso1p_1_175um_two_far:2 11.590131
4 pin_inputiso1p_1_175um_two_far:3 11.590131
5 pin_inputiso1p_1_175um_two_far:4 11.590131
6 pin_inputiso1p_1_175um_two_far:5 11.590131
7 pin_inputiso1p_1_175um_two_far:6 11.590131
8 pin_inputiso1p_1_175um_two_far:7 11.590131
9 pin_inputiso1p_1_175um_two_far:8 11.590131
10 pin_inputiso1p_1_175um_two_far:9 11.590131
11 rcv_inputiso1p_1_175um_two_far:D 5.795065
*RES
1 drv_inputiso1p_1_175um_two_far:X pin_inputiso1p_1_175um_two_far:1 15.6250
2 pin_inputiso1p_1_175um_two_far:1 pin_inputiso1p_1_175um_two_far:2 15.6250
3 pin_inputiso1p_1_175um_two_far:2 pin_inputiso1p_1_175um_two_far:3 15.6250
4 pin_inputiso1p_1_175um_two_far:3 pin_inputiso1p_1_175um_two_far:4 15.6250
5 pin_inputiso1p_1_175um_two_far:4 pin_inputiso1p_1_175um_two_far:5 15.6250
6 pin_inputiso1p_1_175um_two_far:5 pin_inputiso1p_1_175um_two_far:6 15.6250
7 pin_inputiso1p_1_175um_two_far:6 pin_inputiso1p_1_175um_two_far:7 15.6250
8 pin_inputiso1p_1_175um_two_far:7 pin_inputiso1p_1_175um_two_far:8 15.6250
9 pin_inputiso1p_1_175um_two_far:8 pin_inputiso1p_1_175um_two_far:9 15.6250
10 pin_inputiso1p_1_175um_two_far:9 rcv_inputiso1p_1_175um_two_far:D 15.6250
*END

*D_NET pin_isobufsrc_1_40um_two_far 27.337182
*CONN
*I drv_isobufsrc_1_40um_two_far:X O
*I rcv_isobufsrc_1_40um_two_far:D I
*CAP
1 drv_isobufsrc_1_40um_two_far:X 1.366859
2 pin_isobufsrc_1_40um_two_far:1 2.733718
3 pin_isobufsrc_1_40um_two_far:2 2.733718
4 pin_isobufsrc_1_40um_two_far:3 2.733718
5 pin_isobufsrc_1_40um_two_far:4 2.733718
6 pin_isobufsrc_1_40um_two_far:5 2.733718
7 pin_isobufsrc_1_40um_two_far:6 2.733718
8 pin_isobufsrc_1_40um_two_far:7 2.733718
9 pin_isobufsrc_1_40um_two_far:8 2.733718
10 pin_isobufsrc_1_40um_two_far:9 2.733718
11 rcv_isobufsrc_1_40um_two_far:D 1.366859
*RES
1 drv_isobufsrc_1_40um_two_far:X pin_isobufsrc_1_40um_two_far:1 3.5714
2 pin_isobufsrc_1_40um_two_far:1 pin_isobufsrc_1_40um_two_far:2 3.5714
3 pin_isobufsrc_1_40um_two_far:2 pin_isobufsrc_1_40um_two_far:3 3.5714
4 pin_isobufsrc_1_40um_two_far:3 pin_isobufsrc_1_40um_two_far:4 3.5714
5 pin_isobufsrc_1_40um_two_far:4 pin_isobufsrc_1_40um_two_far:5 3.5714
6 pin_isobufsrc_1_40um_two_far:5 pin_isobufsrc_1_40um_two_far:6 3.5714
7 pin_isobufsrc_1_40um_two_far:6 pin_isobufsrc_1_40um_two_far:7 3.5714
8 pin_isobufsrc_1_40um_two_far:7 pin_isobufsrc_1_40um_two_far:8 3.5714
9 pin_isobufsrc_1_40um_two_far:8 pin_isobufsrc_1_40um_two_far:9 3.5714
10 pin_isobufsrc_1_40um_two_far:9 rcv_isobufsrc_1_40um_two_far:D 3.5714
*END

*D_NET pin_isobufsrc_1_85um_two_far 57.280148
*CONN
*I drv_isobufsrc_1_85um_two_far:X O
*I rcv_isobufsrc_1_85um_two_far:D I
*CAP
1 drv_isobufsrc_1_85um_two_far:X 2.864007
2 pin_isobufsrc_1_85um_two_far:1 5.728015
3 pin_isobufsrc_1_85um_two_far:2 5.728015
4 pin_isobufsrc_1_85um_two_far:3 5.728015
5 pin_isobufsrc_1_85um_two_far:4 5.728015
6 pin_isobufsrc_1_85um_two_far:5 5.728015
7 pin_isobufsrc_1_85um_two_far:6 5.728015
8 pin_isobufsrc_1_85um_two_far:7 5.728015
9 pin_isobufsrc_1_85um_two_far:8 5.728015
10 pin_isobufsrc_1_85um_two_far:9 5.728015
11 rcv_isobufsrc_1_85um_two_far:D 2.864007
*RES
1 drv_isobufsrc_1_85um_two_far:X pin_isobufsrc_1_85um_two_far:1 7.5893
2 pin_isobufsrc_1_85um_two_far:1 pin_isobufsrc_1_85um_two_far:2 7.5893
3 pin_isobufsrc_1_85um_two_far:2 pin_isobufsrc_1_85um_two_far:3 7.5893
4 pin_isobufsrc_1_85um_two_far:3 pin_isobufsrc_1_85um_two_far:4 7.5893
5 pin_isobufsrc_1_85um_two_far:4 pin_isobufsrc_1_85um_two_far:5 7.5893
6 pin_isobufsrc_1_85um_two_far:5 pin_isobufsrc_1_85um_two_far:6 7.5893
7 pin_isobufsrc_1_85um_two_far:6 pin_isobufsrc_1_85um_two_far:7 7.5893
8 pin_isobufsrc_1_85um_two_far:7 pin_isobufsrc_1_85um_two_far:8 7.5893
9 pin_isobufsrc_1_85um_two_far:8 pin_isobufsrc_1_85um_two_far:9 7.5893
10 pin_isobufsrc_1_85um_two_far:9 rcv_isobufsrc_1_85um_two_far:D 7.5893
*END
