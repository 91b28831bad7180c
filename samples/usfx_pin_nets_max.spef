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
// Left out of this file, each past a gate (their nets have no parasitics here):
//   pin_isobufsrc_8_430um: spef.max, worst +13.7%
//   pin_isobufsrc_8_865um: spef.max, worst +27.6%
//   pin_clkbufkapwr_4_485um: spef.max, worst +23.0%
//   pin_clkbufkapwr_4_970um: spef.max, worst +36.3%

*PORTS
in_inputiso0p_1_155um I
in_inputiso0p_1_315um I
in_inputiso1p_1_155um I
in_inputiso1p_1_315um I
in_isobufsrc_1_75um I
in_isobufsrc_1_155um I
sleep I
sleep_b I
q_inputiso0p_1_155um O
q_inputiso0p_1_315um O
q_inputiso1p_1_155um O
q_inputiso1p_1_315um O
q_isobufsrc_1_75um O
q_isobufsrc_1_155um O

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
