// Self-checking testbench of the serial test register

`timescale 1ns / 1ps

module tb_thetalin_serial;

  localparam time HALF_PERIOD = 10ns;  // 50 MHz sclk

  logic       sclk = 1'b0;
  logic       sdata = 1'b0;
  logic       sle = 1'b1;
  logic       rst_n = 1'b1;
  logic       te = 1'b0;
  logic [4:0] trim;
  logic       ven;
  logic       ien;

  int passed = 0;
  int failed = 0;
  int unknown = 0;
  int seed;
  int choice;
  int bits;
  int count;

  thetalin_serial dut (.*);

  // Reference model
  // Written from the frame rules alone, with a plain edge count that is
  // cleared on every rising sle.
  logic [7:0] model_shift;
  int         model_edges;
  logic [4:0] model_trim;
  logic [1:0] model_sel;

  always @(negedge rst_n) begin
    model_shift = 8'h10;
    model_edges = 0;
    model_trim  = 5'd16;
    model_sel   = 2'd0;
  end

  always @(posedge sclk)
    if (rst_n && !sle) begin
      model_shift = {model_shift[6:0], sdata};
      model_edges++;
    end

  always @(posedge sle)
    if (rst_n) begin
      if (model_edges == 8 && !model_shift[7]) begin
        model_trim = model_shift[4:0];
        model_sel  = model_shift[6:5];
      end
      model_edges = 0;
    end

  // Checks
  task automatic expect_outputs(string label, logic [4:0] want_trim, logic want_ven,
                                logic want_ien);
    if ((^{trim, ven, ien}) === 1'bx) begin
      failed++;
      unknown++;
      $display("FAIL %s: unknown output trim=%b ven=%b ien=%b", label, trim, ven, ien);
    end else if (trim !== want_trim || ven !== want_ven || ien !== want_ien) begin
      failed++;
      $display("FAIL %s: trim=%0d ven=%b ien=%b, expected trim=%0d ven=%b ien=%b", label, trim,
               ven, ien, want_trim, want_ven, want_ien);
    end else begin
      passed++;
    end
  endtask

  task automatic expect_model(string label);
    expect_outputs(label, model_trim, te & (model_sel == 2'd1), te & (model_sel == 2'd2));
  endtask

  // Bus drivers
  task automatic send_bits(logic [15:0] bits, int count);
    sle = 1'b0;
    for (int index = count - 1; index >= 0; index--) begin
      sdata = bits[index];
      #HALF_PERIOD sclk = 1'b1;
      #HALF_PERIOD sclk = 1'b0;
    end
    #HALF_PERIOD sle = 1'b1;
    #HALF_PERIOD;
  endtask

  task automatic send_frame(logic [1:0] sel, logic [4:0] code);
    send_bits({8'h00, 1'b0, sel, code}, 8);
  endtask

  task automatic pulse_sle();
    sle = 1'b0;
    #HALF_PERIOD sle = 1'b1;
    #HALF_PERIOD;
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    #HALF_PERIOD rst_n = 1'b1;
    #HALF_PERIOD;
  endtask

  // Directed sequence
  initial begin
    apply_reset();
    expect_outputs("reset, te low", 5'd16, 1'b0, 1'b0);
    te = 1'b1;
    #1 expect_outputs("reset, te high", 5'd16, 1'b0, 1'b0);
    te = 1'b0;

    send_frame(2'd0, 5'd1);
    expect_outputs("good frame", 5'd1, 1'b0, 1'b0);
    send_frame(2'd0, 5'd27);
    expect_outputs("second good frame", 5'd27, 1'b0, 1'b0);

    send_bits(7'b0100101, 7);
    expect_outputs("7-bit frame", 5'd27, 1'b0, 1'b0);
    send_bits(9'b000100101, 9);
    expect_outputs("9-bit frame", 5'd27, 1'b0, 1'b0);
    pulse_sle();
    expect_outputs("lone sle edge", 5'd27, 1'b0, 1'b0);
    send_bits(8'b1010_0101, 8);
    expect_outputs("bit 7 set", 5'd27, 1'b0, 1'b0);
    send_frame(2'd0, 5'd3);
    expect_outputs("good frame after rejects", 5'd3, 1'b0, 1'b0);
    pulse_sle();
    pulse_sle();
    send_frame(2'd0, 5'd5);
    expect_outputs("good frame after two lone sle edges", 5'd5, 1'b0, 1'b0);

    // Test multiplexer gating
    send_frame(2'd1, 5'd8);
    expect_outputs("sel 1, te low", 5'd8, 1'b0, 1'b0);
    te = 1'b1;
    #1 expect_outputs("sel 1, te high", 5'd8, 1'b1, 1'b0);
    send_frame(2'd2, 5'd8);
    expect_outputs("sel 2, te high", 5'd8, 1'b0, 1'b1);
    te = 1'b0;
    #1 expect_outputs("sel 2, te low", 5'd8, 1'b0, 1'b0);
    te = 1'b1;
    send_frame(2'd3, 5'd8);
    expect_outputs("sel 3, te high", 5'd8, 1'b0, 1'b0);
    send_frame(2'd0, 5'd8);
    expect_outputs("sel 0, te high", 5'd8, 1'b0, 1'b0);

    // A current-reading frame slipped by one bit must not select vb
    send_frame(2'd2, 5'd8);
    send_bits({1'b0, 8'b0_10_01000}, 9);
    expect_outputs("slipped current frame", 5'd8, 1'b0, 1'b1);
    send_bits(8'b0_10_01000 >> 1, 7);
    expect_outputs("short current frame", 5'd8, 1'b0, 1'b1);
    te = 1'b0;

    // Reset in the middle of a frame
    sle = 1'b0;
    repeat (4) begin
      sdata = 1'b1;
      #HALF_PERIOD sclk = 1'b1;
      #HALF_PERIOD sclk = 1'b0;
    end
    rst_n = 1'b0;
    #HALF_PERIOD rst_n = 1'b1;
    #HALF_PERIOD sle = 1'b1;
    #HALF_PERIOD expect_outputs("reset mid-frame", 5'd16, 1'b0, 1'b0);
    send_frame(2'd0, 5'd31);
    expect_outputs("good frame after reset", 5'd31, 1'b0, 1'b0);

    // Random operations against the model, fixed seed
    seed = 2440;
    begin
      for (int step = 0; step < 400; step++) begin
        choice = $unsigned($random(seed)) % 10;
        bits = $random(seed);
        count = 7 + $unsigned($random(seed)) % 3;
        case (choice)
          0: apply_reset();
          1: te = ~te;
          2: pulse_sle();
          3: send_bits(bits, count);
          default: send_bits(bits & 16'h007f, 8);
        endcase
        #1 expect_model($sformatf("random step %0d", step));
      end
    end

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
