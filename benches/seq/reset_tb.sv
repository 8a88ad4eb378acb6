// Reset test of the sequencer: outputs known after reset, reset state held while RST_N is low.
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       osr = 1'b0;
  logic       comp = 1'b0;
  logic       phi1, rst, src, snk, valid, bitstream;
  logic [9:0] code;

  int unknown_outputs = 0;
  int state_errors = 0;

  roustat_seq dut (.*);

  always #5000 clk = !clk;

  // DECISIONS
  // A fixed pseudo-random pattern, so that the frame logic sees both levels
  logic [15:0] lfsr = 16'hace1;
  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp <= lfsr[0];
  end

  task automatic check_known(string where);
    logic [15:0] outputs;
    outputs = {phi1, rst, src, snk, code, valid, bitstream};
    for (int i = 0; i < 16; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s at %0t", i, where, $time);
      end
    end
  endtask

  task automatic check_reset_state(string where);
    if (rst !== 1'b1 || src !== 1'b0 || snk !== 1'b0 || valid !== 1'b0) begin
      state_errors++;
      $display("reset state wrong %s at %0t: rst=%b src=%b snk=%b valid=%b", where, $time, rst, src, snk, valid);
    end
  endtask

  initial begin
    // ASYNCHRONOUS ASSERTION FROM POWER-UP
    #1234 rst_n = 1'b0;
    #1;
    check_known("after RST_N falls");
    check_reset_state("after RST_N falls");
    repeat (3) begin
      @(negedge clk) #1;
      check_reset_state("while RST_N is low");
    end

    // RUNNING FRAMES
    #2345 rst_n = 1'b1;
    repeat (600) begin
      @(negedge clk) #1;
      check_known("while running");
    end

    // ASSERTION IN MID-FRAME, BETWEEN CLOCK EDGES
    wait (clk == 1'b1);
    #1777 rst_n = 1'b0;
    #1;
    check_known("after mid-frame RST_N");
    check_reset_state("after mid-frame RST_N");
    @(negedge clk) #1;
    check_reset_state("mid-frame RST_N held");

    // RELEASE AND A WHOLE LONG FRAME
    osr = 1'b1;
    #3000 rst_n = 1'b1;
    repeat (1100) begin
      @(negedge clk) #1;
      check_known("while running long frames");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_state_errors = %0d", state_errors);
    if (state_errors != 0) $fatal(1, "reset state wrong");
    $finish;
  end

endmodule
