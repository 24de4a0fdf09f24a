`timescale 1ps/1ps

module lulvane_ctrl (
  input  logic        clk625,
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [2:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        lead,
  input  logic        win_early,
  input  logic        win_late,
  input  logic [7:0]  order,
  output logic        force_top,
  output logic        force_mid,
  output logic        rel,
  output logic        lead_q,
  output logic        dcc_hold,
  output logic [2:0]  band,
  output logic [1:0]  sel_even,
  output logic [1:0]  sel_odd,
  output logic [7:0]  weight,
  output logic        locked
);

  localparam logic [28:0] CONFIG_RESET = {16'h6884, 6'd0, 3'd0, 4'b0111};

  logic clk625_rst_n, pclk_rst_n;
  logic [10:0] sampled, sampled_pclk;
  logic no_clock, no_clock_seen;

  logic [3:0] control;
  logic [2:0] manual_band;
  logic [5:0] target;
  logic [15:0] timing;
  logic send, sending, config_pending;
  logic [28:0] config_word;

  logic seq_force_top, seq_force_mid, seq_rel, seq_dcc_hold, seq_locked, cal_fail;
  logic [3:0] state, attempts;
  logic chosen;
  logic [4:0] restarts_gray, timeouts_gray, lol_gray;
  logic false_lock_toggle;
  logic [5:0] code_gray;

  logic [19:0] snapshot;
  logic [15:0] status_seen;
  logic config_busy, config_busy_seen;

  // resets
  lulvane_reset_sync clk625_reset (
    .clk(clk625),
    .rst_n(rst_n),
    .rst_sync_n(clk625_rst_n)
  );

  lulvane_reset_sync pclk_reset (
    .clk(pclk),
    .rst_n(rst_n),
    .rst_sync_n(pclk_rst_n)
  );

  // detector bits into clk625
  lulvane_sync #(.WIDTH(11)) input_sync (
    .clk(clk625),
    .rst_n(clk625_rst_n),
    .d({order, win_late, win_early, lead}),
    .q(sampled)
  );

  // forwarded clock watch
  lulvane_no_clock watch (
    .clk625(clk625),
    .clk625_rst_n(clk625_rst_n),
    .pclk(pclk),
    .pclk_rst_n(pclk_rst_n),
    .no_clock(no_clock)
  );

  lulvane_sync no_clock_sync (
    .clk(clk625),
    .rst_n(clk625_rst_n),
    .d(no_clock),
    .q(no_clock_seen)
  );

  // register block and control transfer
  lulvane_regs registers (
    .pclk(pclk),
    .rst_n(pclk_rst_n),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .pslverr(pslverr),
    .control(control),
    .manual_band(manual_band),
    .target(target),
    .timing(timing),
    .send(send),
    .sending(sending),
    .no_clock(no_clock),
    .busy(config_busy),
    .state(snapshot[3:0]),
    .band(snapshot[6:4]),
    .chosen(snapshot[7]),
    .attempts(snapshot[11:8]),
    .locked(snapshot[12]),
    .cal_fail(snapshot[13]),
    .code_gray(snapshot[19:14]),
    .restarts_gray(status_seen[4:0]),
    .timeouts_gray(status_seen[9:5]),
    .lol_gray(status_seen[14:10]),
    .false_lock_toggle(status_seen[15]),
    .lead_seen(sampled_pclk[0]),
    .win_early_seen(sampled_pclk[1]),
    .win_late_seen(sampled_pclk[2]),
    .order_seen(sampled_pclk[10:3])
  );

  lulvane_handshake #(.WIDTH(29), .RESET_VALUE(CONFIG_RESET)) config_transfer (
    .source_clk(pclk),
    .source_rst_n(pclk_rst_n),
    .send(send),
    .data({timing, target, manual_band, control}),
    .busy(sending),
    .target_clk(clk625),
    .target_rst_n(clk625_rst_n),
    .pending(config_pending),
    .q(config_word)
  );

  // RESET also waits while pclk still has a set to send
  lulvane_sync config_busy_sync (
    .clk(clk625),
    .rst_n(clk625_rst_n),
    .d(config_busy),
    .q(config_busy_seen)
  );

  // sequencer
  lulvane_seq sequencer (
    .clk(clk625),
    .rst_n(clk625_rst_n),
    .enable(config_word[0]),
    .auto_band(config_word[1]),
    .auto_restart(config_word[2]),
    .start_preset(config_word[3]),
    .manual_band(config_word[6:4]),
    .dwell_units(config_word[16:13]),
    .lock_units(config_word[20:17]),
    .timeout_units(config_word[24:21]),
    .dcc_units(config_word[28:25]),
    .config_pending(config_pending || config_busy_seen),
    .no_clock(no_clock_seen),
    .lead(sampled[0]),
    .win_early(sampled[1]),
    .win_late(sampled[2]),
    .order(sampled[10:3]),
    .force_top(seq_force_top),
    .force_mid(seq_force_mid),
    .rel(seq_rel),
    .lead_q(lead_q),
    .dcc_hold(seq_dcc_hold),
    .band(band),
    .locked(seq_locked),
    .cal_fail(cal_fail),
    .state(state),
    .chosen(chosen),
    .attempts(attempts),
    .restarts_gray(restarts_gray),
    .timeouts_gray(timeouts_gray),
    .lol_gray(lol_gray),
    .false_lock_toggle(false_lock_toggle)
  );

  // interpolator
  lulvane_pi_step interpolator (
    .clk(clk625),
    .rst_n(clk625_rst_n),
    .target(config_word[12:7]),
    .code_gray(code_gray),
    .sel_even(sel_even),
    .sel_odd(sel_odd),
    .weight(weight)
  );

  // status back to pclk
  /* verilator lint_off PINCONNECTEMPTY */
  // the code steps faster than pclk samples, so it crosses with the state and not as gray code.
  lulvane_handshake #(.WIDTH(20)) state_snapshot (
    .source_clk(clk625),
    .source_rst_n(clk625_rst_n),
    .send(1'b1),
    .data({code_gray, cal_fail, seq_locked, attempts, chosen, band, state}),
    .busy(),
    .target_clk(pclk),
    .target_rst_n(pclk_rst_n),
    .pending(),
    .q(snapshot)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  lulvane_sync #(.WIDTH(16)) status_sync (
    .clk(pclk),
    .rst_n(pclk_rst_n),
    .d({false_lock_toggle, lol_gray, timeouts_gray, restarts_gray}),
    .q(status_seen)
  );

  lulvane_sync #(.WIDTH(11)) sampled_sync (
    .clk(pclk),
    .rst_n(pclk_rst_n),
    .d(sampled),
    .q(sampled_pclk)
  );

  // the clock watch gates these outputs without waiting for clk625, which may have stopped.
  assign force_top = seq_force_top || no_clock;
  assign force_mid = seq_force_mid && !no_clock;
  assign rel = seq_rel && !no_clock;
  assign dcc_hold = seq_dcc_hold || no_clock;
  assign locked = seq_locked && !no_clock;

endmodule
