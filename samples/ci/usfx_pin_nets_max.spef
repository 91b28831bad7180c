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
//   lpflow_inputiso0p_1: +0.0% (155 um rise) to +6.4% (155 um fall)
//   lpflow_inputiso1p_1: +0.0% (155 um rise) to +5.3% (155 um fall)
//   lpflow_isobufsrc_1: +0.0% (40 um rise two_far) to +4.6% (75 um fall)
// Left out of this file, each past a gate (their nets have no parasitics here):
//   pin_isobufsrc_8_430um: spef.max, worst +10.1%
//   pin_clkbufkapwr_4_485um: spef.max, worst +21.0%

*PORTS
in_inputiso0p_1_155um I
in_inputiso1p_1_155um I
in_isobufsrc_1_75um I
in_isobufsrc_1_75um_one_far I
in_isobufsrc_1_40um_two_near I
in_isobufsrc_1_40um_two_far I
sleep I
sleep_b I
q_inputiso0p_1_155um O
q_inputiso1p_1_155um O
q_isobufsrc_1_75um O
q_isobufsrc_1_75um_one_far O
q_isobufsrc_1_40um_two_near O
q_isobufsrc_1_40um_two_far O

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

*D_NET pin_isobufsrc_1_75um_one_far 28.959662
*CONN
*I drv_isobufsrc_1_75um_one_far:X O
*I rcv_isobufsrc_1_75um_one_far:D I
*CAP
1 drv_isobufsrc_1_75um_one_far:X 1.447983
2 pin_isobufsrc_1_75um_one_far:1 2.895966
3 pin_isobufsrc_1_75um_one_far:2 2.895966
4 pin_isobufsrc_1_75um_one_far:3 2.895966
5 pin_isobufsrc_1_75um_one_far:4 2.895966
6 pin_isobufsrc_1_75um_one_far:5 2.895966
7 pin_isobufsrc_1_75um_one_far:6 2.895966
8 pin_isobufsrc_1_75um_one_far:7 2.895966
9 pin_isobufsrc_1_75um_one_far:8 2.895966
10 pin_isobufsrc_1_75um_one_far:9 2.895966
11 rcv_isobufsrc_1_75um_one_far:D 1.447983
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

*D_NET pin_isobufsrc_1_40um_two_near 27.273546
*CONN
*I drv_isobufsrc_1_40um_two_near:X O
*I rcv_isobufsrc_1_40um_two_near:D I
*CAP
1 drv_isobufsrc_1_40um_two_near:X 1.363677
2 pin_isobufsrc_1_40um_two_near:1 2.727355
3 pin_isobufsrc_1_40um_two_near:2 2.727355
4 pin_isobufsrc_1_40um_two_near:3 2.727355
5 pin_isobufsrc_1_40um_two_near:4 2.727355
6 pin_isobufsrc_1_40um_two_near:5 2.727355
7 pin_isobufsrc_1_40um_two_near:6 2.727355
8 pin_isobufsrc_1_40um_two_near:7 2.727355
9 pin_isobufsrc_1_40um_two_near:8 2.727355
10 pin_isobufsrc_1_40um_two_near:9 2.727355
11 rcv_isobufsrc_1_40um_two_near:D 1.363677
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

*D_NET pin_isobufsrc_1_40um_two_far 27.273546
*CONN
*I drv_isobufsrc_1_40um_two_far:X O
*I rcv_isobufsrc_1_40um_two_far:D I
*CAP
1 drv_isobufsrc_1_40um_two_far:X 1.363677
2 pin_isobufsrc_1_40um_two_far:1 2.727355
3 pin_isobufsrc_1_40um_two_far:2 2.727355
4 pin_isobufsrc_1_40um_two_far:3 2.727355
5 pin_isobufsrc_1_40um_two_far:4 2.727355
6 pin_isobufsrc_1_40um_two_far:5 2.727355
7 pin_isobufsrc_1_40um_two_far:6 2.727355
8 pin_isobufsrc_1_40um_two_far:7 2.727355
9 pin_isobufsrc_1_40um_two_far:8 2.727355
10 pin_isobufsrc_1_40um_two_far:9 2.727355
11 rcv_isobufsrc_1_40um_two_far:D 1.363677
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
