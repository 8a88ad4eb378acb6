// Conversions of the model over a list of test currents, several lanes side by side.
`timescale 1ns / 1ps

module conv_tb #(
    parameter real C_DL = 100.0e-12,     // a few fF take the double layer's lag out
    parameter real R_CT = 100.0e6
);

  `include "roustat_params.svh"

  localparam int LANES = 16;            // lanes built; +lanes=N uses the first N
  localparam realtime HALF = 5000.0;     // 100 kHz clock
  localparam realtime RELEASE = 22000.0; // RST_N high, as in the conversion decks
  localparam realtime SWAP = 2000.0;     // next current, after the reset closes

  // The clock rises at 0, like the conversion decks' clock source
  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic [1:0] osr = 2'b00;
  logic run = 1'b0;
  logic pd = 1'b0;
  real  currents[$];
  int   used = LANES;
  int   finished = 0;
  int   cycles = 256;
  int   decisions = 0;                 // +free=N: N free-running decisions a lane

  always #HALF clk = ~clk;

  initial begin
    string path;
    int handle;
    real value;
    if (!$value$plusargs("currents=%s", path)) $fatal(1, "conv_tb: no +currents=FILE");
    void'($value$plusargs("cycles=%d", cycles));
    case (cycles)
      64:      osr = 2'b10;
      256:     osr = 2'b00;
      1024:    osr = 2'b01;
      default: $fatal(1, "conv_tb: +cycles=%0d is not 64, 256 or 1024", cycles);
    endcase
    // run is taken before the first frame, so that every lane runs free from its first
    // reset opening and converts one current alone
    if ($value$plusargs("free=%d", decisions)) begin
      if (decisions < 1) $fatal(1, "conv_tb: +free=%0d is no count of decisions", decisions);
      run = 1'b1;
    end
    if ($value$plusargs("lanes=%d", used) && (used < 1 || used > LANES)) begin
      $fatal(1, "conv_tb: +lanes=%0d outside 1 to %0d", used, LANES);
    end
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "conv_tb: cannot read %s", path);
    while ($fscanf(handle, "%f", value) == 1) currents.push_back(value);
    $fclose(handle);
    if (currents.size() == 0) $fatal(1, "conv_tb: %s holds no current", path);
    if (run && currents.size() > used) begin
      $fatal(1, "conv_tb: a free-running lane converts one current, %0d given for %0d lanes",
             currents.size(), used);
    end
    #RELEASE rst_n = 1'b1;
  end

  // LANES
  // Lane k converts currents k, k + LANES, ... one frame after another.
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    real  iin = 0.0;
    real  vout, we;
    logic phi1, rst, src, snk, comp, valid, bitstream;
    logic [9:0] code;
    int   index = lane;
    real  vout_low = 10.0, vout_high = -10.0, we_error = 0.0;
    real  residue = 0.0;                 // VOUT at the frame's last rising edge
    int   taken = 0, ones = 0;           // free-running decisions and their ones

    roustat_model #(.C_DL(C_DL), .R_CT(R_CT)) model (
        .clk, .rst_n, .osr, .run, .pd, .iin,
        .phi1, .rst, .src, .snk, .comp, .code, .valid, .bitstream, .vout, .we
    );

    initial begin
      #1;
      if (lane < used && index < currents.size()) iin = currents[index];
      else finished++;
    end

    // excursion over the integration window
    always @(vout or we) if (!rst) begin
      if (vout < vout_low) vout_low = vout;
      if (vout > vout_high) vout_high = vout;
      if ((we - 0.6) * (we - 0.6) > we_error * we_error) we_error = we - 0.6;
    end

    // The model publishes VOUT at the edge itself, so it is read a nanosecond later
    always @(posedge clk) #1 if (!rst) residue = vout;

    always @(posedge valid) if (lane < used && index < currents.size()) begin
      $display("%0d %.6e %0d %.4f %.4f %.3f %0d %.5f", index, currents[index], code,
               vout_low, vout_high, we_error * 1.0e3,
               (vout_low <= VOUT_MIN + 1.0e-6 || vout_high >= VOUT_MAX - 1.0e-6), residue);
      vout_low = 10.0;
      vout_high = -10.0;
      we_error = 0.0;
      index += used;
      if (index < currents.size()) begin
        #SWAP iin = currents[index];
      end else begin
        finished++;
      end
    end

    // FREE-RUNNING
    // Each DAC period's decision is read at the rising edge in its middle. The row has
    // the count of ones in the code column.
    always @(posedge clk) if (run && !rst && lane < used && index < currents.size()
                              && taken < decisions) begin
      taken++;
      ones += int'(bitstream);
      if (taken == decisions) begin
        $display("%0d %.6e %0d %.4f %.4f %.3f %0d %.5f", index, currents[index], ones,
                 vout_low, vout_high, we_error * 1.0e3,
                 (vout_low <= VOUT_MIN + 1.0e-6 || vout_high >= VOUT_MAX - 1.0e-6), residue);
        finished++;
      end
    end
  end

  always @(finished) if (finished == LANES) $finish;

endmodule
