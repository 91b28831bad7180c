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
//   lpflow_inputiso0p_1: -0.1% (140 um rise) to +5.2% (285 um fall)
//   lpflow_inputiso1p_1: -0.1% (140 um rise) to +4.4% (285 um fall)
//   lpflow_isobufsrc_1: +0.0% (70 um rise) to +4.2% (140 um fall)
//   lpflow_isobufsrc_8: -0.1% (430 um rise) to +27.2% (865 um fall)
//   lpflow_clkbufkapwr_4: +0.0% (525 um rise) to +33.4% (1055 um fall)

*PORTS
in_inputiso0p_1_140um I
in_inputiso0p_1_285um I
in_inputiso1p_1_140um I
in_inputiso1p_1_285um I
in_isobufsrc_1_70um I
in_isobufsrc_1_140um I
in_isobufsrc_8_430um I
in_isobufsrc_8_865um I
in_clkbufkapwr_4_525um I
in_clkbufkapwr_4_1055um I
sleep I
sleep_b I
q_inputiso0p_1_140um O
q_inputiso0p_1_285um O
q_inputiso1p_1_140um O
q_inputiso1p_1_285um O
q_isobufsrc_1_70um O
q_isobufsrc_1_140um O
q_isobufsrc_8_430um O
q_isobufsrc_8_865um O
q_clkbufkapwr_4_525um O
q_clkbufkapwr_4_1055um O

*D_NET pin_inputiso0p_1_140um 54.376217
*CONN
*I drv_inputiso0p_1_140um:X O
*I rcv_inputiso0p_1_140um:D I
*CAP
1 drv_inputiso0p_1_140um:X 2.718811
2 pin_inputiso0p_1_140um:1 5.437622
3 pin_inputiso0p_1_140um:2 5.437622
4 pin_inputiso0p_1_140um:3 5.437622
5 pin_inputiso0p_1_140um:4 5.437622
6 pin_inputiso0p_1_140um:5 5.437622
7 pin_inputiso0p_1_140um:6 5.437622
8 pin_inputiso0p_1_140um:7 5.437622
9 pin_inputiso0p_1_140um:8 5.437622
10 pin_inputiso0p_1_140um:9 5.437622
11 rcv_inputiso0p_1_140um:D 2.718811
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

*D_NET pin_inputiso0p_1_285um 108.686488
*CONN
*I drv_inputiso0p_1_285um:X O
*I rcv_inputiso0p_1_285um:D I
*CAP
1 drv_inputiso0p_1_285um:X 5.434324
2 pin_inputiso0p_1_285um:1 10.868649
3 pin_inputiso0p_1_285um:2 10.868649
4 pin_inputiso0p_1_285um:3 10.868649
5 pin_inputiso0p_1_285um:4 10.868649
6 pin_inputiso0p_1_285um:5 10.868649
7 pin_inputiso0p_1_285um:6 10.868649
8 pin_inputiso0p_1_285um:7 10.868649
9 pin_inputiso0p_1_285um:8 10.868649
10 pin_inputiso0p_1_285um:9 10.868649
11 rcv_inputiso0p_1_285um:D 5.434324
*RES
1 drv_inputiso0p_1_285um:X pin_inputiso0p_1_285um:1 25.4464
2 pin_inputiso0p_1_285um:1 pin_inputiso0p_1_285um:2 25.4464
3 pin_inputiso0p_1_285um:2 pin_inputiso0p_1_285um:3 25.4464
4 pin_inputiso0p_1_285um:3 pin_inputiso0p_1_285um:4 25.4464
5 pin_inputiso0p_1_285um:4 pin_inputiso0p_1_285um:5 25.4464
6 pin_inputiso0p_1_285um:5 pin_inputiso0p_1_285um:6 25.4464
7 pin_inputiso0p_1_285um:6 pin_inputiso0p_1_285um:7 25.4464
8 pin_inputiso0p_1_285um:7 pin_inputiso0p_1_285um:8 25.4464
9 pin_inputiso0p_1_285um:8 pin_inputiso0p_1_285um:9 25.4464
10 pin_inputiso0p_1_285um:9 rcv_inputiso0p_1_285um:D 25.4464
*END

*D_NET pin_inputiso1p_1_140um 54.408035
*CONN
*I drv_inputiso1p_1_140um:X O
*I rcv_inputiso1p_1_140um:D I
*CAP
1 drv_inputiso1p_1_140um:X 2.720402
2 pin_inputiso1p_1_140um:1 5.440804
3 pin_inputiso1p_1_140um:2 5.440804
4 pin_inputiso1p_1_140um:3 5.440804
5 pin_inputiso1p_1_140um:4 5.440804
6 pin_inputiso1p_1_140um:5 5.440804
7 pin_inputiso1p_1_140um:6 5.440804
8 pin_inputiso1p_1_140um:7 5.440804
9 pin_inputiso1p_1_140um:8 5.440804
10 pin_inputiso1p_1_140um:9 5.440804
11 rcv_inputiso1p_1_140um:D 2.720402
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

*D_NET pin_inputiso1p_1_285um 108.718874
*CONN
*I drv_inputiso1p_1_285um:X O
*I rcv_inputiso1p_1_285um:D I
*CAP
1 drv_inputiso1p_1_285um:X 5.435944
2 pin_inputiso1p_1_285um:1 10.871887
3 pin_inputiso1p_1_285um:2 10.871887
4 pin_inputiso1p_1_285um:3 10.871887
5 pin_inputiso1p_1_285um:4 10.871887
6 pin_inputiso1p_1_285um:5 10.871887
7 pin_inputiso1p_1_285um:6 10.871887
8 pin_inputiso1p_1_285um:7 10.871887
9 pin_inputiso1p_1_285um:8 10.871887
10 pin_inputiso1p_1_285um:9 10.871887
11 rcv_inputiso1p_1_285um:D 5.435944
*RES
1 drv_inputiso1p_1_285um:X pin_inputiso1p_1_285um:1 25.4464
2 pin_inputiso1p_1_285um:1 pin_inputiso1p_1_285um:2 25.4464
3 pin_inputiso1p_1_285um:2 pin_inputiso1p_1_285um:3 25.4464
4 pin_inputiso1p_1_285um:3 pin_inputiso1p_1_285um:4 25.4464
5 pin_inputiso1p_1_285um:4 pin_inputiso1p_1_285um:5 25.4464
6 pin_inputiso1p_1_285um:5 pin_inputiso1p_1_285um:6 25.4464
7 pin_inputiso1p_1_285um:6 pin_inputiso1p_1_285um:7 25.4464
8 pin_inputiso1p_1_285um:7 pin_inputiso1p_1_285um:8 25.4464
9 pin_inputiso1p_1_285um:8 pin_inputiso1p_1_285um:9 25.4464
10 pin_inputiso1p_1_285um:9 rcv_inputiso1p_1_285um:D 25.4464
*END

*D_NET pin_isobufsrc_1_70um 27.140381
*CONN
*I drv_isobufsrc_1_70um:X O
*I rcv_isobufsrc_1_70um:D I
*CAP
1 drv_isobufsrc_1_70um:X 1.357019
2 pin_isobufsrc_1_70um:1 2.714038
3 pin_isobufsrc_1_70um:2 2.714038
4 pin_isobufsrc_1_70um:3 2.714038
5 pin_isobufsrc_1_70um:4 2.714038
6 pin_isobufsrc_1_70um:5 2.714038
7 pin_isobufsrc_1_70um:6 2.714038
8 pin_isobufsrc_1_70um:7 2.714038
9 pin_isobufsrc_1_70um:8 2.714038
10 pin_isobufsrc_1_70um:9 2.714038
11 rcv_isobufsrc_1_70um:D 1.357019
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

*D_NET pin_isobufsrc_1_140um 53.723945
*CONN
*I drv_isobufsrc_1_140um:X O
*I rcv_isobufsrc_1_140um:D I
*CAP
1 drv_isobufsrc_1_140um:X 2.686197
2 pin_isobufsrc_1_140um:1 5.372394
3 pin_isobufsrc_1_140um:2 5.372394
4 pin_isobufsrc_1_140um:3 5.372394
5 pin_isobufsrc_1_140um:4 5.372394
6 pin_isobufsrc_1_140um:5 5.372394
7 pin_isobufsrc_1_140um:6 5.372394
8 pin_isobufsrc_1_140um:7 5.372394
9 pin_isobufsrc_1_140um:8 5.372394
10 pin_isobufsrc_1_140um:9 5.372394
11 rcv_isobufsrc_1_140um:D 2.686197
*RES
1 drv_isobufsrc_1_140um:X pin_isobufsrc_1_140um:1 12.5000
2 pin_isobufsrc_1_140um:1 pin_isobufsrc_1_140um:2 12.5000
3 pin_isobufsrc_1_140um:2 pin_isobufsrc_1_140um:3 12.5000
4 pin_isobufsrc_1_140um:3 pin_isobufsrc_1_140um:4 12.5000
5 pin_isobufsrc_1_140um:4 pin_isobufsrc_1_140um:5 12.5000
6 pin_isobufsrc_1_140um:5 pin_isobufsrc_1_140um:6 12.5000
7 pin_isobufsrc_1_140um:6 pin_isobufsrc_1_140um:7 12.5000
8 pin_isobufsrc_1_140um:7 pin_isobufsrc_1_140um:8 12.5000
9 pin_isobufsrc_1_140um:8 pin_isobufsrc_1_140um:9 12.5000
10 pin_isobufsrc_1_140um:9 rcv_isobufsrc_1_140um:D 12.5000
*END

*D_NET pin_isobufsrc_8_430um 162.028576
*CONN
*I drv_isobufsrc_8_430um:X O
*I rcv_isobufsrc_8_430um:D I
*CAP
1 drv_isobufsrc_8_430um:X 8.101429
2 pin_isobufsrc_8_430um:1 16.202858
3 pin_isobufsrc_8_430um:2 16.202858
4 pin_isobufsrc_8_430um:3 16.202858
5 pin_isobufsrc_8_430um:4 16.202858
6 pin_isobufsrc_8_430um:5 16.202858
7 pin_isobufsrc_8_430um:6 16.202858
8 pin_isobufsrc_8_430um:7 16.202858
9 pin_isobufsrc_8_430um:8 16.202858
10 pin_isobufsrc_8_430um:9 16.202858
11 rcv_isobufsrc_8_430um:D 8.101429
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

*D_NET pin_isobufsrc_8_865um 313.261092
*CONN
*I drv_isobufsrc_8_865um:X O
*I rcv_isobufsrc_8_865um:D I
*CAP
1 drv_isobufsrc_8_865um:X 15.663055
2 pin_isobufsrc_8_865um:1 31.326109
3 pin_isobufsrc_8_865um:2 31.326109
4 pin_isobufsrc_8_865um:3 31.326109
5 pin_isobufsrc_8_865um:4 31.326109
6 pin_isobufsrc_8_865um:5 31.326109
7 pin_isobufsrc_8_865um:6 31.326109
8 pin_isobufsrc_8_865um:7 31.326109
9 pin_isobufsrc_8_865um:8 31.326109
10 pin_isobufsrc_8_865um:9 31.326109
11 rcv_isobufsrc_8_865um:D 15.663055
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

*D_NET pin_clkbufkapwr_4_525um 197.765928
*CONN
*I drv_clkbufkapwr_4_525um:X O
*I rcv_clkbufkapwr_4_525um:D I
*CAP
1 drv_clkbufkapwr_4_525um:X 9.888296
2 pin_clkbufkapwr_4_525um:1 19.776593
3 pin_clkbufkapwr_4_525um:2 19.776593
4 pin_clkbufkapwr_4_525um:3 19.776593
5 pin_clkbufkapwr_4_525um:4 19.776593
6 pin_clkbufkapwr_4_525um:5 19.776593
7 pin_clkbufkapwr_4_525um:6 19.776593
8 pin_clkbufkapwr_4_525um:7 19.776593
9 pin_clkbufkapwr_4_525um:8 19.776593
10 pin_clkbufkapwr_4_525um:9 19.776593
11 rcv_clkbufkapwr_4_525um:D 9.888296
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

*D_NET pin_clkbufkapwr_4_1055um 378.473296
*CONN
*I drv_clkbufkapwr_4_1055um:X O
*I rcv_clkbufkapwr_4_1055um:D I
*CAP
1 drv_clkbufkapwr_4_1055um:X 18.923665
2 pin_clkbufkapwr_4_1055um:1 37.847330
3 pin_clkbufkapwr_4_1055um:2 37.847330
4 pin_clkbufkapwr_4_1055um:3 37.847330
5 pin_clkbufkapwr_4_1055um:4 37.847330
6 pin_clkbufkapwr_4_1055um:5 37.847330
7 pin_clkbufkapwr_4_1055um:6 37.847330
8 pin_clkbufkapwr_4_1055um:7 37.847330
9 pin_clkbufkapwr_4_1055um:8 37.847330
10 pin_clkbufkapwr_4_1055um:9 37.847330
11 rcv_clkbufkapwr_4_1055um:D 18.923665
*RES
1 drv_clkbufkapwr_4_1055um:X pin_clkbufkapwr_4_1055um:1 94.1964
2 pin_clkbufkapwr_4_1055um:1 pin_clkbufkapwr_4_1055um:2 94.1964
3 pin_clkbufkapwr_4_1055um:2 pin_clkbufkapwr_4_1055um:3 94.1964
4 pin_clkbufkapwr_4_1055um:3 pin_clkbufkapwr_4_1055um:4 94.1964
5 pin_clkbufkapwr_4_1055um:4 pin_clkbufkapwr_4_1055um:5 94.1964
6 pin_clkbufkapwr_4_1055um:5 pin_clkbufkapwr_4_1055um:6 94.1964
7 pin_clkbufkapwr_4_1055um:6 pin_clkbufkapwr_4_1055um:7 94.1964
8 pin_clkbufkapwr_4_1055um:7 pin_clkbufkapwr_4_1055um:8 94.1964
9 pin_clkbufkapwr_4_1055um:8 pin_clkbufkapwr_4_1055um:9 94.1964
10 pin_clkbufkapwr_4_1055um:9 rcv_clkbufkapwr_4_1055um:D 94.1964
*END
