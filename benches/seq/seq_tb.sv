// Self-checking testbench of the sequencer around the real-number model.
`timescale 1ns / 1ps

module seq_tb;

  // The lane's parameter set, read here for CMP_OFFSET
  `include "roustat_params.svh"

  localparam real PERIOD = 10000.0;       // ns, 100 kHz
  localparam real IREF = 10.0e-9;
  localparam int  CODE_TOLERANCE = 2;     // counts from the ideal code
  localparam int  DENSITY_TOLERANCE = 3;  // ones over a free-running stretch
  localparam int  FRAME_TIMEOUT = 1200;   // periods
  localparam int  RELEASE_EDGES = 3;      // falling edges from RST_N rising to the reset opening
  localparam int  WAKE_PERIODS = 16;      // the sequencer's hold after pd
  localparam int  WAKE_EDGES = WAKE_PERIODS + 3;
  localparam int  PRINTED_FAILURES = 40;  // the rest are counted only

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] osr = 2'b00;
  logic       run = 1'b0;
  logic       pd = 1'b0;
  real        iin = 0.0;
  logic       phi1, rst, src, snk, comp, valid, bitstream;
  logic [9:0] code;
  real        vout, we;

  roustat_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= PRINTED_FAILURES)
      $display("failure at %0.3f us: %s", $realtime / 1000.0, what);
  endfunction

  function automatic int length_of(logic [1:0] select);
    case (select)
      2'b00:   return 256;
      2'b10:   return 64;
      default: return 1024;
    endcase
  endfunction

  // EDGES OF THE OUTPUTS
  // The outputs may move only at a falling clock edge, or at once when RST_N falls
  // or pd rises.
  realtime clock_fall = -1.0;
  realtime reset_fall = -1.0;
  realtime pd_rise = -1.0;

  always @(negedge clk) clock_fall = $realtime;
  always @(negedge rst_n) reset_fall = $realtime;
  always @(posedge pd) pd_rise = $realtime;

  always @(rst or src or snk or valid or code or bitstream) begin
    if ($realtime > 0.0 && $realtime != clock_fall && $realtime != reset_fall
        && $realtime != pd_rise)
      fail($sformatf("outputs moved off a falling edge (rst=%b src=%b snk=%b valid=%b code=%0d bit=%b clk=%b)",
                     rst, src, snk, valid, code, bitstream, clk));
  end

  // FRAME TRACKER
  // Each falling edge is judged 1 ns after it, once the sequencer has moved. The
  // decision in force at a falling edge is the one latched at the rising edge before
  // it, and osr and run count as taken at the edge that starts the reset period.
  typedef enum int {PARKED, RESET_PERIOD, COUNTED, FREE} state_t;

  state_t  state = PARKED;
  int      arm_edges = 0;             // falling edges with RST_N high and pd low
  int      wake_edges = 100000;       // falling edges since pd fell, long ago at power-up
  int      expected_code = 0;         // CODE as last published, or 0 after RST_N
  bit      expected_valid = 1'b0;
  int      frame_length;
  real     frame_current;
  int      periods, ones, valid_rises;
  bit      decision;
  logic [1:0] osr_now = 2'b00, osr_before = 2'b00;
  bit      run_now = 1'b0, run_before = 1'b0;
  realtime reset_entry = 0.0;

  int frames_done = 0;                // counted frames closed
  int free_opened = 0;
  int free_closed = 0;
  int opened_on_release = 0;          // first frames set by the RST_N release
  int opened_on_wake = 0;             // first frames set by the wake-up hold
  int clamped_frames = 0;             // frames that held N ones

  always @(posedge valid) valid_rises++;

  task automatic check_steering(string where);
    if (snk !== decision || src !== !decision)
      fail($sformatf("%s: src=%b snk=%b against the decision %b", where, src, snk, decision));
    if (bitstream !== decision)
      fail($sformatf("%s: bitstream=%b against the decision %b", where, bitstream, decision));
  endtask

  task automatic check_parked(string where);
    if (rst !== 1'b1 || src !== 1'b0 || snk !== 1'b0 || bitstream !== 1'b0)
      fail($sformatf("%s: not parked (rst=%b src=%b snk=%b bit=%b)", where, rst, src, snk,
                     bitstream));
  endtask

  task automatic check_code_valid(string where);
    if (code !== 10'(expected_code))
      fail($sformatf("%s: code %0d, expected %0d held", where, code, expected_code));
    if (valid !== expected_valid)
      fail($sformatf("%s: valid=%b, expected %b", where, valid, expected_valid));
  endtask

  task automatic open_frame();
    check_steering("reset release");
    expected_valid = 1'b0;
    frame_length = length_of(osr_before);
    frame_current = iin;
    periods = 1;
    ones = int'(snk);
    valid_rises = 0;
    if (run_before) begin
      state = FREE;
      free_opened++;
    end else begin
      state = COUNTED;
    end
  endtask

  task automatic close_frame();
    int expected, ideal;
    if (periods != frame_length)
      fail($sformatf("frame of %0d DAC periods, expected %0d", periods, frame_length));
    if (valid !== 1'b1 || valid_rises != 1)
      fail($sformatf("valid=%b after %0d rises in the frame", valid, valid_rises));
    expected = ones > frame_length - 1 ? frame_length - 1 : ones;
    if (code !== 10'(expected))
      fail($sformatf("code %0d against %0d ones over %0d periods", code, ones, frame_length));
    ideal = int'($floor(real'(frame_length) * (frame_current + IREF) / (2.0 * IREF) + 0.5));
    if (ideal > frame_length - 1) ideal = frame_length - 1;
    if (ideal < 0) ideal = 0;
    if (int'(code) > ideal + CODE_TOLERANCE || int'(code) < ideal - CODE_TOLERANCE)
      fail($sformatf("code %0d at %0.2f nA over %0d periods, ideal %0d",
                     code, frame_current * 1.0e9, frame_length, ideal));

    // Beyond full scale every lane reads 2^b - 1. Only the tripped comparator fills
    // the count, so only that lane reaches the clamp.
    if (frame_current > IREF && int'(code) != frame_length - 1)
      fail($sformatf("code %0d beyond full scale over %0d periods", code, frame_length));
    if (CMP_OFFSET > 0.0 && frame_current > IREF && ones < frame_length)
      fail($sformatf("%0d ones beyond full scale over %0d periods, so the clamp went unused",
                     ones, frame_length));
    if (ones >= frame_length) clamped_frames++;

    if (iin != frame_current) fail("test current moved inside the frame");
    $display("frame %0d: %0d periods at %0.2f nA, code %0d", frames_done + 1, periods,
             frame_current * 1.0e9, code);
    // From here CODE is judged on holding what was published, right or wrong
    expected_code = int'(code);
    expected_valid = 1'b1;
    frames_done++;
  endtask

  task automatic close_free();
    real ideal;
    ideal = real'(periods) * (frame_current + IREF) / (2.0 * IREF);
    if (real'(ones) > ideal + real'(DENSITY_TOLERANCE) || real'(ones) < ideal - real'(DENSITY_TOLERANCE))
      fail($sformatf("%0d ones in %0d free-running periods at %0.2f nA, ideal %0.1f", ones,
                     periods, frame_current * 1.0e9, ideal));
    if (iin != frame_current) fail("test current moved inside the free-running stretch");
    $display("free-running: %0d periods at %0.2f nA, %0d ones", periods,
             frame_current * 1.0e9, ones);
    free_closed++;
  endtask

  // RST_N or pd ends a frame at once
  task automatic leave_frame();
    if (state == COUNTED && valid_rises != 0) fail("valid rose inside the aborted frame");
    state = PARKED;
  endtask

  always @(negedge rst_n) begin
    arm_edges = 0;
    expected_code = 0;
    expected_valid = 1'b0;
    leave_frame();
    #1;
    check_parked("RST_N falling");
    check_code_valid("RST_N falling");
  end

  always @(posedge pd) begin
    arm_edges = 0;
    wake_edges = 0;
    expected_valid = 1'b0;
    leave_frame();
    #1;
    check_parked("pd rising");
    check_code_valid("pd rising");
  end

  always @(negedge clk) begin
    decision = comp;
    osr_before = osr_now;
    osr_now = osr;
    run_before = run_now;
    run_now = run;
    if (rst_n && !pd) arm_edges++;
    if (!pd) wake_edges++;
    #1;
    case (state)
      PARKED: begin
        // After a release the reset opens at the first edge where both the release
        // and the wake-up hold have gone through, and not one edge before.
        if (!rst_n || pd || arm_edges < RELEASE_EDGES || wake_edges < WAKE_EDGES) begin
          if (rst_n && !pd && rst === 1'b0) begin
            // An early opening is followed, so that the frame after it is judged on its own
            fail(wake_edges < WAKE_EDGES
                 ? $sformatf("reset opened %0d edges after pd fell", wake_edges)
                 : $sformatf("reset opened %0d edges after the release", arm_edges));
            open_frame();
          end else begin
            check_parked("held in reset");
          end
        end else if (run_before && !run_now) begin
          check_parked("run fell before the first frame");
          state = RESET_PERIOD;
          reset_entry = $realtime;
        end else begin
          if (rst !== 1'b0) begin
            fail(arm_edges - RELEASE_EDGES <= wake_edges - WAKE_EDGES
                 ? $sformatf("reset still closed %0d edges after the release", arm_edges)
                 : $sformatf("reset still closed %0d edges after pd fell", wake_edges));
          end else begin
            if (arm_edges == RELEASE_EDGES) opened_on_release++;
            else opened_on_wake++;
            open_frame();
          end
        end
      end

      RESET_PERIOD: begin
        if (run_before && !run_now) begin
          // run fell in the reset period of a free-running frame, which never opens
          check_parked("run fell in the reset period");
          reset_entry = $realtime;
        end else begin
          if ($realtime - reset_entry != PERIOD)
            fail($sformatf("reset period of %0.1f ns", $realtime - reset_entry));
          if (rst !== 1'b0) fail("reset held longer than one period");
          open_frame();
        end
      end

      COUNTED: begin
        if (rst) begin
          check_parked("frame end");
          close_frame();
          state = RESET_PERIOD;
          reset_entry = $realtime;
        end else begin
          check_steering("DAC period");
          periods++;
          ones += int'(snk);
        end
      end

      FREE: begin
        if (run_now) begin
          if (rst !== 1'b0) fail("reset closed while free-running");
          check_steering("free-running");
          periods++;
          ones += int'(snk);
        end else begin
          if (rst !== 1'b1) fail("reset still open at the first edge after run fell");
          check_parked("run fell");
          close_free();
          state = RESET_PERIOD;
          reset_entry = $realtime;
        end
      end
    endcase
    if (state != COUNTED && state != FREE && valid !== expected_valid)
      fail($sformatf("valid=%b in the reset, expected %b", valid, expected_valid));
    if (state == COUNTED || state == FREE) begin
      if (valid !== 1'b0) fail("valid high outside the reset period");
    end
    if (code !== 10'(expected_code))
      fail($sformatf("code %0d, expected %0d held", code, expected_code));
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

  initial begin
    // POWER-UP
    iin = 9.0e-9;
    #1234 rst_n = 1'b0;
    #(2.5 * PERIOD + 345.0) rst_n = 1'b1;

    // EIGHT-BIT FRAMES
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
    osr = 2'b01;
    wait_frame_end();

    // TEN-BIT FRAMES
    iin = 9.0e-9;
    wait_frame_end();
    iin = -5.0e-9;
    wait_frame_end();
    // beyond full scale, so the code reads 1023
    iin = 10.5e-9;
    wait_frame_end();
    iin = 0.0;
    wait_periods(500, 4321.0);
    osr = 2'b10;
    wait_frame_end();

    // SIX-BIT FRAMES
    iin = 9.0e-9;
    wait_frame_end();
    iin = -9.0e-9;
    wait_frame_end();
    iin = 10.5e-9;
    wait_frame_end();
    iin = -10.5e-9;
    wait_frame_end();
    iin = 5.0e-9;
    wait_periods(20, 1234.0);
    osr = 2'b00;
    wait_frame_end();

    // FULL SCALE AT 256, THEN OSR 11
    iin = 10.5e-9;
    wait_periods(100, 5432.0);
    osr = 2'b11;
    wait_frame_end();
    wait_frame_end();
    iin = -9.0e-9;
    wait_periods(300, 6543.0);
    osr = 2'b00;
    wait_frame_end();

    // RST_N IN MID-FRAME, CLOCK LOW
    iin = 5.0e-9;
    wait_periods(100, 3210.0);
    rst_n = 1'b0;
    #(2 * PERIOD + 1111.0) rst_n = 1'b1;
    wait_frame_end();

    // RST_N IN MID-FRAME, CLOCK HIGH, RELEASED WITH OSR AT 1024
    iin = -9.0e-9;
    wait_periods(37, 7777.0);
    rst_n = 1'b0;
    #(2345.0) osr = 2'b01;
    #(PERIOD + 1655.0) rst_n = 1'b1;
    wait_periods(200, 3000.0);
    osr = 2'b00;
    wait_frame_end();

    // FREE-RUNNING
    // run rises inside a counted frame, then osr moves while free-running and is taken
    // when run falls
    iin = 5.0e-9;
    wait_periods(50, 2500.0);
    run = 1'b1;
    wait_frame_end();
    wait_periods(100, 1000.0);
    osr = 2'b10;
    wait_periods(100, 4567.0);
    run = 1'b0;
    wait_periods(1, 2.0);
    iin = -5.0e-9;
    wait_periods(20, 3000.0);
    run = 1'b1;
    wait_frame_end();

    // PD WHILE FREE-RUNNING
    // The wake-up opens a free-running frame again, because run is still high
    wait_periods(80, 1500.0);
    pd = 1'b1;
    wait_periods(10, 2500.0);
    pd = 1'b0;
    wait_periods(WAKE_EDGES + 100, 3333.0);
    run = 1'b0;
    wait_periods(1, 2.0);
    iin = 9.0e-9;

    // RUN FALLING IN THE RESET PERIOD
    wait_periods(20, 4000.0);
    run = 1'b1;
    wait_frame_end();
    #2000.0 run = 1'b0;
    wait_frame_end();

    // PD IN MID-FRAME, OSR MOVED WHILE PD IS HIGH
    iin = 5.0e-9;
    wait_periods(30, 1000.0);
    osr = 2'b00;
    wait_frame_end();
    wait_periods(100, 7000.0);
    pd = 1'b1;
    wait_periods(5, 3000.0);
    osr = 2'b01;
    wait_periods(15, 2222.0);
    pd = 1'b0;
    wait_frame_end();

    // PD TOGETHER WITH RST_N
    // Asserted and released at the same instant
    iin = 0.0;
    osr = 2'b00;
    wait_frame_end();
    iin = -5.0e-9;
    wait_periods(60, 4444.0);
    rst_n = 1'b0;
    pd = 1'b1;
    wait_periods(5, 1500.0);
    rst_n = 1'b1;
    pd = 1'b0;
    wait_frame_end();

    // RST_N released inside the wake-up hold, which still runs its course
    iin = 9.0e-9;
    wait_periods(70, 6000.0);
    rst_n = 1'b0;
    pd = 1'b1;
    wait_periods(3, 2000.0);
    pd = 1'b0;
    wait_periods(10, 2000.0);
    rst_n = 1'b1;
    wait_frame_end();

    // RST_N released after the wake-up hold
    iin = -9.0e-9;
    wait_periods(80, 3000.0);
    rst_n = 1'b0;
    pd = 1'b1;
    wait_periods(3, 2000.0);
    pd = 1'b0;
    wait_periods(WAKE_EDGES + 7, 2000.0);
    rst_n = 1'b1;
    wait_frame_end();

    // RST_N released while pd is still high
    iin = -5.0e-9;
    wait_periods(90, 3000.0);
    rst_n = 1'b0;
    pd = 1'b1;
    wait_periods(3, 2000.0);
    rst_n = 1'b1;
    wait_periods(5, 2000.0);
    pd = 1'b0;
    wait_frame_end();

    // TOTALS
    if (frames_done != 30)
      fail($sformatf("%0d whole frames, expected 30", frames_done));
    if (opened_on_release != 4)
      fail($sformatf("%0d first frames set by the RST_N release, expected 4", opened_on_release));
    if (opened_on_wake != 5)
      fail($sformatf("%0d first frames set by the wake-up hold, expected 5", opened_on_wake));
    if (free_opened != 3 || free_closed != 2)
      fail($sformatf("%0d free-running frames opened and %0d closed by run, expected 3 and 2",
                     free_opened, free_closed));
    if (CMP_OFFSET > 0.0 && clamped_frames != 4)
      fail($sformatf("%0d frames reached the clamp, expected 4", clamped_frames));

    if (failures > PRINTED_FAILURES)
      $display("%0d more failures not printed", failures - PRINTED_FAILURES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
