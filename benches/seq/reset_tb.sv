// Reset test of the sequencer: outputs known after reset and power-down, reset state held while RST_N or pd is high.
`timescale 1ns / 1ps

module reset_tb;

  localparam int WAKE_EDGES = 19;       // falling edges from pd falling to the reset opening

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] osr = 2'b00;
  logic       run = 1'b0;
  logic       pd = 1'b0;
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

  int valid_rises = 0;
  always @(posedge valid) valid_rises++;

  function automatic void state_error(string what);
    state_errors++;
    $display("%s at %0t", what, $time);
  endfunction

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
    if (rst !== 1'b1 || src !== 1'b0 || snk !== 1'b0 || valid !== 1'b0 || bitstream !== 1'b0)
      state_error($sformatf("reset state wrong %s: rst=%b src=%b snk=%b valid=%b bit=%b", where,
                            rst, src, snk, valid, bitstream));
  endtask

  task automatic check_code(string where, logic [9:0] held);
    if (code !== held) state_error($sformatf("code %0d %s, expected %0d", code, where, held));
  endtask

  task automatic run_edges(int count, string where);
    repeat (count) begin
      @(negedge clk) #1;
      check_known(where);
    end
  endtask

  // Counts the falling edges until the reset opens, at most limit
  task automatic edges_to_open(int limit, output int edges);
    edges = 0;
    while (rst === 1'b1 && edges < limit) begin
      @(negedge clk) #1;
      edges++;
      check_known("until the reset opens");
    end
  endtask

  // Counts the DAC periods of the frame that has just opened, at most limit
  task automatic frame_periods(int limit, output int periods);
    periods = 1;
    while (periods <= limit) begin
      @(negedge clk) #1;
      check_known("in a frame");
      if (rst === 1'b1) break;
      periods++;
    end
  endtask

  logic [9:0] held;
  int edges, periods, rises, wrong_edges;

  initial begin
    // ASYNCHRONOUS ASSERTION FROM POWER-UP
    // RST_N is released after three falling edges, as in the conversion decks, while the
    // wake-up hold still holds the simulator's unknown power-up state.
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
    run_edges(600, "while running");

    // ASSERTION IN MID-FRAME, BETWEEN CLOCK EDGES
    wait (clk == 1'b1);
    #1777 rst_n = 1'b0;
    #1;
    check_known("after mid-frame RST_N");
    check_reset_state("after mid-frame RST_N");
    check_code("after mid-frame RST_N", 10'd0);
    @(negedge clk) #1;
    check_reset_state("mid-frame RST_N held");

    // RELEASE WITH OSR AT 1024 AND A WHOLE LONG FRAME
    osr = 2'b01;
    #3000 rst_n = 1'b1;
    edges_to_open(10, edges);
    if (edges != 3) state_error($sformatf("reset opened %0d edges after RST_N rose", edges));
    frame_periods(1100, periods);
    if (periods != 1024) state_error($sformatf("first frame of %0d periods with osr 01", periods));
    run_edges(1100, "while running long frames");

    // SIX-BIT FRAMES AND OSR 11
    osr = 2'b10;
    rises = valid_rises;
    run_edges(1100, "while running 64-cycle frames");
    if (valid_rises - rises < 2) state_error("no 64-cycle frames");
    osr = 2'b11;
    wait (rst === 1'b1);
    @(negedge clk) #1;
    frame_periods(1100, periods);
    if (periods != 1024) state_error($sformatf("frame of %0d periods with osr 11", periods));

    // FREE-RUNNING
    run = 1'b1;
    osr = 2'b10;
    wait (rst === 1'b0);
    wait (rst === 1'b1);
    #1 held = code;
    @(negedge clk) #1;
    wrong_edges = 0;
    repeat (300) begin
      @(negedge clk) #1;
      check_known("while free-running");
      if (rst !== 1'b0 || valid !== 1'b0 || snk !== bitstream || src !== !bitstream
          || code !== held)
        wrong_edges++;
    end
    if (wrong_edges != 0)
      state_error($sformatf("%0d of 300 free-running edges with the reset closed, valid high, the DAC off the bitstream or code moved",
                            wrong_edges));
    #3000 run = 1'b0;
    @(negedge clk) #1;
    check_known("after run fell");
    check_reset_state("after run fell");
    @(negedge clk) #1;
    frame_periods(100, periods);
    if (periods != 64) state_error($sformatf("frame of %0d periods after run fell", periods));

    // POWER-DOWN IN MID-FRAME
    run_edges(30, "before pd");
    held = code;
    #2222 pd = 1'b1;
    #1;
    check_known("after pd rises");
    check_reset_state("after pd rises");
    check_code("after pd rises", held);
    repeat (10) begin
      @(negedge clk) #1;
      check_known("while pd is high");
      check_reset_state("while pd is high");
      check_code("while pd is high", held);
    end
    #1500 pd = 1'b0;
    edges_to_open(WAKE_EDGES + 10, edges);
    if (edges != WAKE_EDGES)
      state_error($sformatf("reset opened %0d edges after pd fell", edges));
    check_code("after the wake-up", held);
    frame_periods(100, periods);
    if (periods != 64) state_error($sformatf("frame of %0d periods after pd", periods));

    // POWER-DOWN WITH RST_N
    run_edges(20, "before pd and RST_N");
    #1000 pd = 1'b1;
    rst_n = 1'b0;
    #1;
    check_known("after pd and RST_N");
    check_reset_state("after pd and RST_N");
    check_code("after pd and RST_N", 10'd0);
    run_edges(5, "while pd and RST_N are high");
    #1000 rst_n = 1'b1;
    pd = 1'b0;
    edges_to_open(WAKE_EDGES + 10, edges);
    if (edges != WAKE_EDGES)
      state_error($sformatf("reset opened %0d edges after pd and RST_N fell", edges));
    run_edges(200, "after pd and RST_N");

    // UNKNOWN WAKE-UP HOLD
    // Ones left in the hold by power-up, with RST_N released early. The lowest one, in
    // bit 3, leaves the hold at falling edge WAKE_EDGES - 4, so the reset opens at the
    // next one and the frame runs whole.
    osr = 2'b00;
    @(negedge clk) #1000 rst_n = 1'b0;
    force dut.asleep = 'h1_0408;
    #1 release dut.asleep;
    #2000 rst_n = 1'b1;
    edges_to_open(40, edges);
    if (edges != WAKE_EDGES - 3)
      state_error($sformatf("reset opened %0d edges after RST_N rose, expected %0d", edges,
                            WAKE_EDGES - 3));
    frame_periods(300, periods);
    if (periods != 256)
      state_error($sformatf("frame of %0d periods after an unknown hold", periods));
    run_edges(20, "after an unknown hold");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_state_errors = %0d", state_errors);
    // State errors are a figure, which benches/seq/run.tcl adds to the failures, so that a
    // wrong reset state fails the sequencer_bench row with a count instead of ending the run.
    $finish;
  end

endmodule
