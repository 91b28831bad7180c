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
in_180um I
sleep I
sleep_b I
q_100um O
q_180um O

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

*D_NET pin_180um 0.407734
*CONN
*I drv_180um:X O
*I rcv_180um:D I
*CAP
1 drv_180um:X 0.020387
2 pin_180um:1 0.040773
3 pin_180um:2 0.040773
4 pin_180um:3 0.040773
5 pin_180um:4 0.040773
6 pin_180um:5 0.040773
7 pin_180um:6 0.040773
8 pin_180um:7 0.040773
9 pin_180um:8 0.040773
10 pin_180um:9 0.040773
11 rcv_180um:D 0.020387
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
