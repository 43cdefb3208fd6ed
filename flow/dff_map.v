// Flip-flop mapping for the serial register
//
// A flop with an enable is mapped onto a scan flop, whose multiplexer chooses
// between new data and the flop's own output. At ff_100C_1v95 the Liberty gives
// sdfrtp_1 38.8 nW of leakage against 46.5 nW for dfrtp_1 and a mux2_1.
//
// Flops that set on reset have no entry, so dfflegalize turns them into reset
// flops with inverted data and output. sdfstp_1 leaks 45.7 nW, the two
// inverters (clkinvlp_2) under 1 nW together.

// Plain flops
module $_DFF_P_ (input C, input D, output Q);
  sky130_fd_sc_hd__dfxtp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .Q(Q));
endmodule

module $_DFF_PN0_ (input C, input R, input D, output Q);
  sky130_fd_sc_hd__dfrtp_1 _TECHMAP_REPLACE_ (.CLK(C), .RESET_B(R), .D(D), .Q(Q));
endmodule

// Flops with an enable
module $_DFFE_PP_ (input C, input E, input D, output Q);
  sky130_fd_sc_hd__sdfxtp_1 _TECHMAP_REPLACE_ (.CLK(C), .SCE(E), .SCD(D), .D(Q), .Q(Q));
endmodule

module $_DFFE_PN_ (input C, input E, input D, output Q);
  sky130_fd_sc_hd__sdfxtp_1 _TECHMAP_REPLACE_ (.CLK(C), .SCE(E), .SCD(Q), .D(D), .Q(Q));
endmodule

module $_DFFE_PN0P_ (input C, input R, input E, input D, output Q);
  sky130_fd_sc_hd__sdfrtp_1 _TECHMAP_REPLACE_ (.CLK(C), .RESET_B(R), .SCE(E), .SCD(D), .D(Q), .Q(Q));
endmodule

module $_DFFE_PN0N_ (input C, input R, input E, input D, output Q);
  sky130_fd_sc_hd__sdfrtp_1 _TECHMAP_REPLACE_ (.CLK(C), .RESET_B(R), .SCE(E), .SCD(Q), .D(D), .Q(Q));
endmodule
