// Serial test register of thetalin. Bits are shifted in MSB first on rising
// sclk while sle is low, and the rising edge of sle copies the frame into the
// update register that drives the trim DAC and the test multiplexer. The copy
// is made only for a frame of exactly 8 sclk edges with bit 7 clear, so a
// slipped, padded or empty frame leaves the outputs as they were.

`timescale 1ns / 1ps

module thetalin_serial (
    input  logic       sclk,
    input  logic       sdata,
    input  logic       sle,
    input  logic       rst_n,
    input  logic       te,
    output logic [4:0] trim,
    output logic       ven,
    output logic       ien
);

  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam logic [3:0] EDGE_LIMIT = 4'd9;

  logic [7:0] shift;
  logic [3:0] edges;
  logic       shift_mark;
  logic       latch_mark;
  logic       select_vb;
  logic       select_current;

  // Shift register and edge counter
  // The count runs on sclk and restarts at the first sclk edge after a latch
  // (marks unequal), which avoids a clear from sle that would race the latch.
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      shift      <= {3'b000, TRIM_RESET};
      edges      <= '0;
      shift_mark <= 1'b0;
    end else if (!sle) begin
      shift <= {shift[6:0], sdata};
      if (shift_mark != latch_mark) begin
        edges      <= 4'd1;
        shift_mark <= latch_mark;
      end else if (edges != EDGE_LIMIT) begin
        edges <= edges + 4'd1;
      end
    end
  end

  // Update register
  // The multiplexer enables are decoded before the flops, so ven and ien
  // each come from a single flop and cannot glitch when sel changes.
  always_ff @(posedge sle or negedge rst_n) begin
    if (!rst_n) begin
      latch_mark     <= 1'b0;
      trim           <= TRIM_RESET;
      select_vb      <= 1'b0;
      select_current <= 1'b0;
    end else begin
      latch_mark <= ~shift_mark;
      if (shift_mark == latch_mark && edges == 4'd8 && !shift[7]) begin
        trim           <= shift[4:0];
        select_vb      <= shift[6:5] == 2'd1;
        select_current <= shift[6:5] == 2'd2;
      end
    end
  end

  assign ven = te & select_vb;
  assign ien = te & select_current;

endmodule
