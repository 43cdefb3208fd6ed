// Serial test register as loaded by d_cosim in the chip bench

`timescale 1ns / 1ps

module thetalin_serial_cosim (
    input  logic       sclk,
    input  logic       sdata,
    input  logic       sle,
    input  logic       rst_n,
    input  logic       te,
    output logic [4:0] trim,
    output logic       ven,
    output logic       ien
);

  // The inputs are delayed by 1 ps because ivlng sets their first values
  // before the always blocks wait on them. A reset held from time zero
  // would otherwise never be seen as a falling edge of rst_n.
  logic [4:0] pins;
  assign #0.001 pins = {sclk, sdata, sle, rst_n, te};

  thetalin_serial register (
      .sclk(pins[4]),
      .sdata(pins[3]),
      .sle(pins[2]),
      .rst_n(pins[1]),
      .te(pins[0]),
      .trim,
      .ven,
      .ien
  );

endmodule
