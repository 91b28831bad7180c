// Verilog written by Usfx (lib/usfx/verilog.tcl).
module pg_case (a, en, q);
  input a;
  input en;
  output q;
  wire held;
  usfx_clkbufkapwr_1 u_buf (.A(a), .X(held));
  usfx_inputisolatch_1 u_lat (.D(held), .SLEEP_B(en), .Q(q));
  usfx_bleeder_1 u_bleed (.SHORT(held));
endmodule
