* op_cells.cir -- DC operating point of three extracted cells (kit-layout.test).
* @LIB@, @ISOBUF@, @LATCH@, @CLKINV@ are filled in by the test (quoted paths).
* isobufsrc_1: A=1.8 SLEEP=0 -> X high. inputisolatch_1: SLEEP_B=1.8 (transparent),
* D=1.8 -> Q high. clkinvkapwr_1: A=0 -> Y = KAPWR high.
.lib @LIB@ tt
.include @ISOBUF@
.include @LATCH@
.include @CLKINV@
Vp vpwr 0 1.8
Va a 0 1.8
Vs sleep 0 0
Vz zero 0 0
X1 a sleep 0 0 vpwr vpwr x1 sky130_fd_sc_hd__lpflow_isobufsrc_1
X2 a vpwr 0 0 vpwr vpwr q2 sky130_fd_sc_hd__lpflow_inputisolatch_1
X3 zero vpwr 0 0 vpwr vpwr y3 sky130_fd_sc_hd__lpflow_clkinvkapwr_1
.control
op
print v(x1) v(q2) v(y3)
.endc
.end
