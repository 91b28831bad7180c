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

*PORTS
in_100um I
in_180um I
sleep I
sleep_b I
q_100um O
q_180um O

*D_NET pin_100um 38.556064
*CONN
*I drv_100um:X O
*I rcv_100um:D I
*CAP
1 drv_100um:X 1.927803
2 pin_100um:1 3.855606
3 pin_100um:2 3.855606
4 pin_100um:3 3.855606
5 pin_100um:4 3.855606
6 pin_100um:5 3.855606
7 pin_100um:6 3.855606
8 pin_100um:7 3.855606
9 pin_100um:8 3.855606
10 pin_100um:9 3.855606
11 rcv_100um:D 1.927803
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

*D_NET pin_180um 68.889552
*CONN
*I drv_180um:X O
*I rcv_180um:D I
*CAP
1 drv_180um:X 3.444478
2 pin_180um:1 6.888955
3 pin_180um:2 6.888955
4 pin_180um:3 6.888955
5 pin_180um:4 6.888955
6 pin_180um:5 6.888955
7 pin_180um:6 6.888955
8 pin_180um:7 6.888955
9 pin_180um:8 6.888955
10 pin_180um:9 6.888955
11 rcv_180um:D 3.444478
*RES
1 drv_180um:X pin_180um:1 16.0714
2 pin_180um:1 pin_180um:2 16.0714
3 pin_180um:2 pin_180um:3 16.0714
4 pin_180um:3 pin_180um:4 16.0714
5 pin_180um:4 pin_180um:5 16.0714
6 pin_180um:5 pin_180um:6 16.0714
7 pin_180um:6 pin_180um:7 16.0714
8 pin_180um:7 pin_180um:8 16.0714
9 pin_180um:8 pin_180um:9 16.0714
10 pin_180um:9 rcv_180um:D 16.0714
*END
