// Self-checking testbench of the sequencer around the real-number model.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 10000.0;       // ns, 100 kHz
  localparam real IREF = 10.0e-9;
  localparam int  CODE_TOLERANCE = 2;     // counts from the ideal code
  localparam int  FRAME_TIMEOUT = 1100;   // periods

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       osr = 1'b0;
  real        iin = 0.0;
  logic       phi1, rst, src, snk, comp, valid, bitstream;
  logic [9:0] code;
  real        vout, we;

  roustat_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;

  function automatic void fail(string what);
    failures++;
    $display("failure at %0.3f us: %s", $realtime / 1000.0, what);
  endfunction

  // EDGES OF THE DAC AND RESET LINES
  // The lines may move only at a falling clock edge, or at once when RST_N falls.
  realtime clock_fall = -1.0;
  realtime reset_fall = -1.0;

  always @(negedge clk) clock_fall = $realtime;
  always @(negedge rst_n) reset_fall = $realtime;

  always @(rst or src or snk) begin
    if ($realtime > 0.0 && $realtime != clock_fall && $realtime != reset_fall)
      fail($sformatf("rst/src/snk moved off a falling edge (rst=%b src=%b snk=%b clk=%b)",
                     rst, src, snk, clk));
  end

  // FRAME TRACKER
  // Each falling edge is judged 1 ns after it, once the sequencer has moved.
  // The decision in force at a falling edge is the one latched at the rising
  // edge before it, and osr counts as taken at the edge that opens the reset period.
  bit      in_frame = 1'b0;
  bit      after_reset = 1'b1;        // the next frame follows an RST_N release
  bit      frame_long;
  real     frame_current;
  int      periods, ones, valid_rises;
  int      frames_done = 0;
  int      frames_after_reset = 0;
  bit      decision;
  bit      osr_now = 1'b0, osr_before = 1'b0;
  realtime reset_entry = 0.0;

  always @(posedge valid) valid_rises++;

  task automatic check_steering(string where);
    if (snk !== decision || src !== !decision)
      fail($sformatf("%s: src=%b snk=%b against the decision %b", where, src, snk, decision));
  endtask

  task automatic close_frame();
    int length, expected, ideal;
    length = frame_long ? 1024 : 256;
    if (periods != length)
      fail($sformatf("frame of %0d DAC periods, expected %0d", periods, length));
    if (valid !== 1'b1 || valid_rises != 1)
      fail($sformatf("valid=%b after %0d rises in the frame", valid, valid_rises));
    expected = ones > 1023 ? 1023 : ones;
    if (code !== 10'(expected))
      fail($sformatf("code %0d against %0d ones", code, ones));
    ideal = int'($floor(real'(length) * (frame_current + IREF) / (2.0 * IREF) + 0.5));
    if (ideal > 1023) ideal = 1023;
    if (int'(code) > ideal + CODE_TOLERANCE || int'(code) < ideal - CODE_TOLERANCE)
      fail($sformatf("code %0d at %0.2f nA over %0d periods, ideal %0d",
                     code, frame_current * 1.0e9, length, ideal));
    if (iin != frame_current)
      fail("test current moved inside the frame");
    $display("frame %0d: %0d periods at %0.2f nA, code %0d", frames_done + 1, periods,
             frame_current * 1.0e9, code);
    if (after_reset) frames_after_reset++;
    after_reset = 1'b0;
    frames_done++;
  endtask

  always @(negedge clk) begin
    decision = comp;
    osr_before = osr_now;
    osr_now = osr;
    #1;
    if (!rst_n) begin
      in_frame = 1'b0;
    end else if (in_frame) begin
      if (rst) begin
        if (src !== 1'b0 || snk !== 1'b0) fail("DAC not parked at the reset's entry");
        close_frame();
        in_frame = 1'b0;
        reset_entry = $realtime;
      end else begin
        check_steering("DAC period");
        periods++;
        ones += int'(snk);
      end
    end else if (!rst) begin
      // first decision comes from the reset period
      check_steering("reset release");
      if (!after_reset && $realtime - reset_entry != PERIOD)
        fail($sformatf("reset period of %0.1f ns", $realtime - reset_entry));
      if (valid !== 1'b0) fail("valid still high after the reset's release");
      in_frame = 1'b1;
      frame_long = osr_before;
      frame_current = iin;
      periods = 1;
      ones = int'(snk);
      valid_rises = 0;
    end
  end

  // STIMULUS
  task automatic wait_frame_end();
    int target, waited;
    target = frames_done + 1;
    waited = 0;
    while (frames_done < target && waited < FRAME_TIMEOUT) begin
      @(negedge clk);
      #2;
      waited++;
    end
    if (frames_done < target) fail("no frame ended in time");
  endtask

  task automatic wait_periods(int count, real extra);
    repeat (count) @(negedge clk);
    #(extra);
  endtask

  task automatic assert_reset(string where);
    rst_n = 1'b0;
    #1;
    if (rst !== 1'b1 || src !== 1'b0 || snk !== 1'b0 || valid !== 1'b0)
      fail($sformatf("%s: not parked at once (rst=%b src=%b snk=%b valid=%b)",
                     where, rst, src, snk, valid));
    if (in_frame && valid_rises != 0) fail("valid rose inside the aborted frame");
    in_frame = 1'b0;
    after_reset = 1'b1;
  endtask

  initial begin
    // POWER-UP
    iin = 9.0e-9;
    #1234;
    assert_reset("power-up");
    #(2.5 * PERIOD + 345.0) rst_n = 1'b1;

    // SHORT FRAMES
    wait_frame_end();
    iin = 5.0e-9;
    wait_frame_end();
    iin = 0.0;
    wait_frame_end();
    iin = -5.0e-9;
    wait_frame_end();
    iin = -9.0e-9;
    // osr moved inside a frame counts from the next frame
    wait_periods(100, 2345.0);
    osr = 1'b1;
    wait_frame_end();

    // LONG FRAMES
    iin = 9.0e-9;
    wait_frame_end();
    iin = -5.0e-9;
    wait_frame_end();
    // beyond full scale, so the code reads 1023
    iin = 10.5e-9;
    wait_frame_end();
    iin = 0.0;
    wait_periods(500, 4321.0);
    osr = 1'b0;
    wait_frame_end();

    // RST_N IN MID-FRAME, CLOCK LOW
    iin = 5.0e-9;
    wait_periods(100, 3210.0);
    assert_reset("mid-frame, clock low");
    #(2 * PERIOD + 1111.0) rst_n = 1'b1;
    wait_frame_end();

    // RST_N IN MID-FRAME, CLOCK HIGH
    iin = -9.0e-9;
    wait_periods(37, 7777.0);
    assert_reset("mid-frame, clock high");
    #(PERIOD + 4000.0) rst_n = 1'b1;
    wait_frame_end();

    if (frames_after_reset != 3)
      fail($sformatf("%0d whole frames after RST_N releases, expected 3", frames_after_reset));
    if (frames_done != 11)
      fail($sformatf("%0d whole frames, expected 11", frames_done));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
