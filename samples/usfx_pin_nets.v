// Verilog written by Usfx (lib/usfx/verilog.tcl).
module usfx_pin_nets (in_100um, in_180um, sleep, sleep_b, q_100um, q_180um);
  input in_100um;
  input in_180um;
  input sleep;
  input sleep_b;
  output q_100um;
  output q_180um;
  wire pin_100um;
  wire pin_180um;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 drv_100um (.A(in_100um), .SLEEP(sleep), .X(pin_100um));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 rcv_100um (.D(pin_100um), .SLEEP_B(sleep_b), .Q(q_100um));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 drv_180um (.A(in_180um), .SLEEP(sleep), .X(pin_180um));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 rcv_180um (.D(pin_180um), .SLEEP_B(sleep_b), .Q(q_180um));
endmodule
