*SPEF "IEEE 1481-1998"
*DESIGN "two_inst"
*DATE ""
*VENDOR "Usfx"
*PROGRAM "usfx-tests"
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
a I
sleep I
en I
q O

*D_NET pin_net 17.875000
*CONN
*I u_drv:X O
*I u_rcv:D I
*CAP
1 u_drv:X 2.500000
2 pin_net:1 12.250000
3 u_rcv:D 3.125000
*RES
1 u_drv:X pin_net:1 150.5000
2 pin_net:1 u_rcv:D 220.7500
*END
