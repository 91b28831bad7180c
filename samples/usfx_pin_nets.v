// Verilog written by Usfx (lib/usfx/verilog.tcl).
module usfx_pin_nets (in_100um, in_160um, sleep, sleep_b, q_100um, q_160um);
  input in_100um;
  input in_160um;
  input sleep;
  input sleep_b;
  output q_100um;
  output q_160um;
  wire pin_100um;
  wire pin_160um;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 drv_100um (.A(in_100um), .SLEEP(sleep), .X(pin_100um));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 rcv_100um (.D(pin_100um), .SLEEP_B(sleep_b), .Q(q_100um));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 drv_160um (.A(in_160um), .SLEEP(sleep), .X(pin_160um));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 rcv_160um (.D(pin_160um), .SLEEP_B(sleep_b), .Q(q_160um));
endmodule
