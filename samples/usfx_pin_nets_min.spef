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

*PORTS
in_100um I
in_160um I
sleep I
sleep_b I
q_100um O
q_160um O

*D_NET pin_100um 0.226519
*CONN
*I drv_100um:X O
*I rcv_100um:D I
*CAP
1 drv_100um:X 0.011326
2 pin_100um:1 0.022652
3 pin_100um:2 0.022652
4 pin_100um:3 0.022652
5 pin_100um:4 0.022652
6 pin_100um:5 0.022652
7 pin_100um:6 0.022652
8 pin_100um:7 0.022652
9 pin_100um:8 0.022652
10 pin_100um:9 0.022652
11 rcv_100um:D 0.011326
*RES
1 drv_100um:X pin_100um:1 8.9286
2 pin_100um:1 pin_100um:2 8.9286
3 pin_100um:2 pin_100um:3 8.9286
4 pin_100um:3 pin_100um:4 8.9286
5 pin_100um:4 pin_100um:5 8.9286
6 pin_100um:5 pin_100um:6 8.9286
7 pin_100um:6 pin_100um:7 8.9286
8 pin_100um:7 pin_100um:8 8.9286
9 pin_100um:8 pin_100um:9 8.9286
10 pin_100um:9 rcv_100um:D 8.9286
*END

*D_NET pin_160um 0.362430
*CONN
*I drv_160um:X O
*I rcv_160um:D I
*CAP
1 drv_160um:X 0.018122
2 pin_160um:1 0.036243
3 pin_160um:2 0.036243
4 pin_160um:3 0.036243
5 pin_160um:4 0.036243
6 pin_160um:5 0.036243
7 pin_160um:6 0.036243
8 pin_160um:7 0.036243
9 pin_160um:8 0.036243
10 pin_160um:9 0.036243
11 rcv_160um:D 0.018122
*RES
1 drv_160um:X pin_160um:1 14.2857
2 pin_160um:1 pin_160um:2 14.2857
3 pin_160um:2 pin_160um:3 14.2857
4 pin_160um:3 pin_160um:4 14.2857
5 pin_160um:4 pin_160um:5 14.2857
6 pin_160um:5 pin_160um:6 14.2857
7 pin_160um:6 pin_160um:7 14.2857
8 pin_160um:7 pin_160um:8 14.2857
9 pin_160um:8 pin_160um:9 14.2857
10 pin_160um:9 rcv_160um:D 14.2857
*END
