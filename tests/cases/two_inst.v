// Verilog written by Usfx (lib/usfx/verilog.tcl).
module two_inst (a, sleep, en, q);
  input a;
  input sleep;
  input en;
  output q;
  wire pin_net;
  usfx_isobufsrc_1 u_drv (.A(a), .SLEEP(sleep), .X(pin_net));
  usfx_inputisolatch_1 u_rcv (.D(pin_net), .SLEEP_B(en), .Q(q));
endmodule
