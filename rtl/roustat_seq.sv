// Conversion sequencer of the incremental converter: reset, DAC steering and bitstream count.
`timescale 1ns / 1ps

module roustat_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osr,      // 0: 256 cycles, 1: 1024 cycles
    input  logic       comp,     // comparator decision, held from the rising edge
    output logic       phi1,
    output logic       rst,      // integrator reset, high closes the T-switch
    output logic       src,
    output logic       snk,
    output logic [9:0] code,
    output logic       valid,
    output logic       bitstream  // decision now steering the DAC; "bit" is a keyword
);

  // STROBE
  // The comparator evaluates in the high half of the clock. Everything else moves
  // on the falling edge, half a period after the decision.
  assign phi1 = clk;

  // RESET RELEASE
  // RST_N clears the outputs at once. Its release is taken through two falling
  // edges so that the first frame never starts on a metastable edge.
  logic [1:0] armed;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) armed <= 2'b00;
    else        armed <= {armed[0], 1'b1};
  end

  // FRAME
  // Period 0 of a frame is the reset period, in which the first decision is
  // taken on the reset integrator. Periods 1 to N each apply the decision taken
  // in the period before, so N DAC periods fill the integration window.
  logic [10:0] period;
  logic [10:0] ones;
  logic        long_frame;

  wire [10:0] last_period = long_frame ? 11'd1024 : 11'd256;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period     <= '0;
      ones       <= '0;
      long_frame <= 1'b0;
      rst        <= 1'b1;
      src        <= 1'b0;
      snk        <= 1'b0;
      bitstream  <= 1'b0;
      code       <= '0;
      valid      <= 1'b0;
    end else if (!armed[1]) begin
      period     <= '0;
      long_frame <= osr;
    end else if (period == 11'd0) begin
      // reset opens, first decision steers the DAC
      rst    <= 1'b0;
      valid  <= 1'b0;
      snk    <= comp;
      src    <= !comp;
      bitstream <= comp;
      ones   <= {10'd0, comp};
      period <= 11'd1;
    end else if (period != last_period) begin
      snk    <= comp;
      src    <= !comp;
      bitstream <= comp;
      ones   <= ones + {10'd0, comp};
      period <= period + 11'd1;
    end else begin
      // last DAC period ends: park the DAC, close the reset, publish the count
      rst        <= 1'b1;
      snk        <= 1'b0;
      src        <= 1'b0;
      bitstream  <= 1'b0;
      code       <= ones[10] ? 10'd1023 : ones[9:0];
      valid      <= 1'b1;
      ones       <= '0;
      period     <= 11'd0;
      long_frame <= osr;
    end
  end

endmodule
