// Conversion sequencer of the incremental converter: reset, DAC steering, bitstream count and modes.
`timescale 1ns / 1ps

module roustat_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] osr,      // 00: 256 cycles, 01: 1024, 10: 64, 11: 1024
    input  logic       run,      // free-running bitstream from the next frame
    input  logic       pd,       // power-down, asynchronous like rst_n
    input  logic       comp,     // comparator decision, held from the rising edge
    output logic       phi1,
    output logic       rst,      // integrator reset, high closes the T-switch
    output logic       src,
    output logic       snk,
    output logic [9:0] code,
    output logic       valid,
    output logic       bitstream  // decision now steering the DAC; "bit" is a keyword
);

  // Reset periods held after pd falls, on top of the two-edge release, so that the OTA
  // has pulled WE back to VREF before a frame starts.
  localparam int WAKE_PERIODS = 16;
  localparam int ASLEEP_EDGES = WAKE_PERIODS + 2;

  // STROBE
  // The comparator evaluates in the high half of the clock. Everything else moves
  // on the falling edge, half a period after the decision.
  assign phi1 = clk;

  // PARKING
  // RST_N and pd both park the DAC and close the reset at once. Only RST_N clears CODE.
  wire idle_n = rst_n & ~pd;

  // RESET RELEASE
  // The release is taken through two falling edges so that the first frame never
  // starts on a metastable edge.
  logic [1:0] armed;

  always_ff @(negedge clk or negedge idle_n) begin
    if (!idle_n) armed <= 2'b00;
    else         armed <= {armed[0], 1'b1};
  end

  // WAKE-UP HOLD
  // pd fills the register with ones and every falling edge shifts in a zero. RST_N does
  // not touch it, so a wake-up runs its course when RST_N is low or is released with pd.
  // ready waits for the whole register to be empty. Because zeros only shift in, an
  // unknown power-up state then delays the first frame by at most ASLEEP_EDGES falling
  // edges and can never drop ready inside a frame. A counter would be smaller, but its
  // unknown power-up count never resolves in four-state simulation, where the conversion
  // decks run this module with pd tied low.
  logic [ASLEEP_EDGES-1:0] asleep;

  always_ff @(negedge clk or posedge pd) begin
    if (pd) asleep <= '1;
    else    asleep <= {asleep[ASLEEP_EDGES-2:0], 1'b0};
  end

  wire ready = armed[1] & ~|asleep;

  // FRAME
  // Period 0 of a frame is the reset period, in which the first decision is
  // taken on the reset integrator. Periods 1 to N each apply the decision taken
  // in the period before, so N DAC periods fill the integration window. osr and
  // run are taken at the edge that starts the reset period.
  logic [10:0] period;
  logic [10:0] ones;
  logic [1:0]  frame_osr;
  logic        free;

  logic [10:0] last_period;
  always_comb begin
    case (frame_osr)
      2'b00:   last_period = 11'd256;
      2'b10:   last_period = 11'd64;
      default: last_period = 11'd1024;
    endcase
  end

  wire running   = ready && period != 11'd0;
  wire frame_end = running && !free && period == last_period;

  always_ff @(negedge clk or negedge idle_n) begin
    if (!idle_n) begin
      period    <= '0;
      ones      <= '0;
      frame_osr <= 2'b00;
      free      <= 1'b0;
      rst       <= 1'b1;
      src       <= 1'b0;
      snk       <= 1'b0;
      bitstream <= 1'b0;
      valid     <= 1'b0;
    end else if (!ready || (period == 11'd0 && free && !run)) begin
      // Held in reset. When run falls in the reset period of a free-running frame,
      // that frame never opens and the reset period of a counted one starts here.
      period    <= '0;
      frame_osr <= osr;
      free      <= run;
    end else if (period == 11'd0) begin
      // reset opens, first decision steers the DAC
      rst       <= 1'b0;
      valid     <= 1'b0;
      snk       <= comp;
      src       <= !comp;
      bitstream <= comp;
      ones      <= {10'd0, comp};
      period    <= 11'd1;
    end else if (free && run) begin
      snk       <= comp;
      src       <= !comp;
      bitstream <= comp;
    end else if (free || frame_end) begin
      // A frame ends, or run has fallen: park the DAC, close the reset and start
      // the next frame's reset period. Only a counted frame raises VALID.
      rst       <= 1'b1;
      snk       <= 1'b0;
      src       <= 1'b0;
      bitstream <= 1'b0;
      valid     <= !free;
      ones      <= '0;
      period    <= '0;
      frame_osr <= osr;
      free      <= run;
    end else begin
      snk       <= comp;
      src       <= !comp;
      bitstream <= comp;
      ones      <= ones + {10'd0, comp};
      period    <= period + 11'd1;
    end
  end

  // CODE
  // Each length clamps at 2^b - 1, so that a full-scale frame never wraps to zero.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)         code <= '0;
    else if (frame_end) code <= ones >= last_period ? 10'(last_period - 11'd1) : ones[9:0];
  end

endmodule
