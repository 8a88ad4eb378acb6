// Real-number model of the Roustat loop around the sequencer, on the sequencer's own frame.
`timescale 1ns / 1ps

module roustat_model #(
    // Randles cell of the benches
    parameter real R_CELL = 10.0e3,      // WE to double layer
    parameter real C_DL = 100.0e-12,     // double layer
    parameter real R_CT = 100.0e6        // charge-transfer path, double layer to VREF
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] osr,
    input  logic       run,
    input  logic       pd,
    /* verilator lint_off SYNCASYNCNET */
    input  real        iin,        // test current into WE (A), read at every edge and change
    /* verilator lint_on SYNCASYNCNET */
    output logic       phi1,
    output logic       rst,
    output logic       src,
    output logic       snk,
    output logic       comp,
    output logic [9:0] code,
    output logic       valid,
    output logic       bitstream,
    output real        vout,       // integrator output (V)
    output real        we          // working electrode (V)
);

  `include "roustat_params.svh"

  localparam real VREF = 0.6;

  roustat_seq seq (
      .clk, .rst_n, .osr, .run, .pd, .comp,
      .phi1, .rst, .src, .snk, .code, .valid, .bitstream
  );

  wire closed = rst || !rst_n;

  // STATE
  // Potentials are held against VREF. q_int is the charge on Cint's WE plate, so
  // positive charge moves VOUT down.
  real     v_dl;         // double layer
  real     q_int;        // Cint
  real     v_we;         // WE
  real     i_in;         // test current as last applied
  bit      reset_on;     // reset, source and sink as last applied
  bit      source_on;
  bit      sink_on;
  bit      clamped;      // VOUT held at a limit of the OTA's range
  bit      ota_off;      // power-down as last applied
  realtime t_last;

  function automatic real vout_rel();
    return OTA_OFFSET - q_int / C_INT;
  endfunction

  // LOOP OVER AN INTERVAL
  // Every input is constant over the interval, so the double layer relaxes
  // exponentially and the charge into Cint is integrated in closed form.
  task automatic advance();
    real dt;
    dt = ($realtime - t_last) * 1.0e-9;
    t_last = $realtime;
    if (dt > 0.0) step(dt);
    i_in = iin;
  endtask

  task automatic step(input real dt);
    real out, w0, i_leak, i0, g, k, c, a, b, v_inf, decay, v_end, dl_area, q_max, q_min;
    out = vout_rel();

    if (ota_off) begin
      // In power-down the OTA's output is off and WE is left to the cell, so the
      // double layer relaxes towards I R_CT with no current through R_CELL.
      q_int = 0.0;
      b = 1.0 / R_CT;
      v_inf = i_in / b;
      v_dl = v_inf + (v_dl - v_inf) * $exp(-dt * b / C_DL);
      v_we = v_dl;
      clamped = 1'b0;
      return;
    end

    if (reset_on) begin
      // The closed T-switch makes the OTA a follower, which holds WE and VOUT
      // at its offset and drains the double layer through the cell's 10 kOhm.
      q_int = 0.0;
      v_we = OTA_OFFSET * OTA_GAIN / (OTA_GAIN + 1.0);
      b = 1.0 / R_CELL + 1.0 / R_CT;
      v_inf = (i_in + v_we / R_CELL) / b;
      v_dl = v_inf + (v_dl - v_inf) * $exp(-dt * b / C_DL);
      clamped = 1'b0;
      return;
    end

    // OTA input where its output current is zero, and the currents into WE
    w0 = OTA_OFFSET - out / OTA_GAIN;
    i_leak = I_LEAK + G_LEAK * out;
    if (source_on) begin
      i0 = I_SRC;
      g = G_SRC;
    end else if (sink_on) begin
      i0 = -I_SNK;
      g = G_SNK;
    end else begin
      i0 = 0.0;
      g = 0.0;
    end

    // WE node: (v_dl - v_we)/R + i0 - g v_we + i_leak = gm (v_we - w0)
    k = 1.0 + R_CELL * (g + OTA_GM);
    c = R_CELL * (i0 + i_leak + OTA_GM * w0);

    // Double layer: C_DL dv/dt = a - b v, with tau = C_DL (1 + gm R) / gm
    a = i_in + c / (R_CELL * k);
    b = 1.0 / R_CT + (k - 1.0) / (R_CELL * k);
    v_inf = a / b;
    decay = $exp(-dt * b / C_DL);
    v_end = v_inf + (v_dl - v_inf) * decay;
    dl_area = v_inf * dt + (v_dl - v_inf) * (C_DL / b) * (1.0 - decay);

    // Charge that the OTA moves into Cint: gm (v_we - w0) over the interval
    q_int = q_int + OTA_GM * ((dl_area + c * dt) / k - w0 * dt);
    v_dl = v_end;
    v_we = (v_dl + c) / k;

    // OUTPUT RANGE
    // Beyond a limit the OTA cannot take more charge into Cint, so it stays on
    // the double layer and WE follows it.
    q_max = (OTA_OFFSET - (VOUT_MIN - VREF)) * C_INT;
    q_min = (OTA_OFFSET - (VOUT_MAX - VREF)) * C_INT;
    clamped = 1'b0;
    if (q_int > q_max) begin
      v_dl = v_dl + (q_int - q_max) / C_DL;
      q_int = q_max;
      clamped = 1'b1;
    end else if (q_int < q_min) begin
      v_dl = v_dl + (q_int - q_min) / C_DL;
      q_int = q_min;
      clamped = 1'b1;
    end
    if (clamped) v_we = v_dl + R_CELL * (i0 - g * v_dl + i_leak) / (1.0 + R_CELL * g);
  endtask

  task automatic publish();
    vout = VREF + vout_rel();
    we = VREF + v_we;
  endtask

  // CLOCK EDGES
  // The comparator decides on the integrator as it stands at the rising edge.
  always @(posedge clk) begin
    advance();
    publish();
    comp <= (vout_rel() < CMP_OFFSET);
  end

  always @(negedge clk) begin
    advance();
    publish();
  end

  // SEQUENCER OUTPUTS AND INPUT CURRENT
  // The interval up to a change is taken with the old values, then the charge
  // of the change goes onto the double layer.
  // RST_N low closes the reset and parks the DAC on the circuit before the
  // sequencer's first clock edge, so it is taken as the reset here too.
  always @(rst or src or snk or rst_n) begin
    advance();
    if (reset_on && !closed) v_dl = v_dl + Q_RESET / C_DL;
    if (!closed && (src != source_on || snk != sink_on)) begin
      if (src && !source_on) v_dl = v_dl + Q_TO_SRC / C_DL;
      if (snk && !sink_on) v_dl = v_dl + Q_TO_SNK / C_DL;
    end
    reset_on = closed;
    source_on = src && !closed;
    sink_on = snk && !closed;
    publish();
  end

  // A testbench may change the current between clock edges.
  always @(iin) advance();

  // The OTA restarts at once when pd falls and then acts as the follower of the
  // closed reset, with no limit on its output current. The wake-up time of the
  // transistors is therefore longer than the model's, and the sequencer's hold
  // is sized on the transistors.
  always @(pd) begin
    advance();
    ota_off = pd;
    publish();
  end

  // Every bench starts with RST_N low, WE at VREF and no charge anywhere
  initial begin
    v_dl = 0.0;
    q_int = 0.0;
    v_we = 0.0;
    i_in = 0.0;
    reset_on = 1'b1;
    source_on = 1'b0;
    sink_on = 1'b0;
    clamped = 1'b0;
    ota_off = 1'b0;
    t_last = 0.0;
    comp = 1'b0;
    vout = VREF;
    we = VREF;
  end

endmodule
