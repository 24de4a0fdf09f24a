`timescale 1ps/1ps

module lulvane_logic (
  input  logic [24:0] din,
  output logic [24:0] dout
);

  // input vector
  wire clk625 = din[0];
  wire rst_n = din[1];
  wire start_preset = din[13];
  wire enable = din[14];
  wire auto_restart = din[15];
  wire [2:0] band_preset = din[18:16];
  wire [5:0] code_preset = din[24:19];

  logic rst_sync_n;
  logic [10:0] sampled;
  logic force_top, rel, lead_q, dcc_hold, locked, false_lock, restart;
  logic [2:0] state;
  logic [1:0] sel_even, sel_odd;
  logic [7:0] weight;

  lulvane_reset_sync reset_sync (
    .clk(clk625),
    .rst_n(rst_n),
    .rst_sync_n(rst_sync_n)
  );

  // lead, win_early, win_late and order[7:0] in din[12:2]
  lulvane_sync #(.WIDTH(11)) input_sync (
    .clk(clk625),
    .d(din[12:2]),
    .q(sampled)
  );

  lulvane_seq sequencer (
    .clk(clk625),
    .rst_n(rst_sync_n),
    .enable(enable),
    .start_preset(start_preset),
    .auto_restart(auto_restart),
    .lead(sampled[0]),
    .win_early(sampled[1]),
    .win_late(sampled[2]),
    .order(sampled[10:3]),
    .force_top(force_top),
    .rel(rel),
    .lead_q(lead_q),
    .dcc_hold(dcc_hold),
    .locked(locked),
    .false_lock(false_lock),
    .restart(restart),
    .state(state)
  );

  lulvane_pi_map pi_map (
    .code(code_preset),
    .sel_even(sel_even),
    .sel_odd(sel_odd),
    .weight(weight)
  );

  // output vector
  assign dout = {state, restart, false_lock, locked, weight, sel_odd, sel_even,
                 band_preset, dcc_hold, lead_q, rel, force_top};

endmodule
