`timescale 1ps/1ps

module lulvane_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       auto_band,
  input  logic       auto_restart,
  input  logic       start_preset,
  input  logic [2:0] manual_band,
  input  logic [3:0] dwell_units,
  input  logic [3:0] lock_units,
  input  logic [3:0] timeout_units,
  input  logic [3:0] dcc_units,
  input  logic       config_pending,
  input  logic       no_clock,
  input  logic       lead,
  input  logic       win_early,
  input  logic       win_late,
  input  logic [7:0] order,
  output logic       force_top,
  output logic       force_mid,
  output logic       rel,
  output logic       lead_q,
  output logic       dcc_hold,
  output logic [2:0] band,
  output logic       locked,
  output logic       cal_fail,
  output logic [3:0] state,
  output logic       chosen,
  output logic [3:0] attempts,
  output logic [4:0] restarts_gray,
  output logic [4:0] timeouts_gray,
  output logic [4:0] lol_gray,
  output logic       false_lock_toggle
);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] SEARCH = 4'd1;
  localparam logic [3:0] START = 4'd2;
  localparam logic [3:0] RELEASE = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCKED = 4'd5;
  localparam logic [3:0] RESTART = 4'd6;
  localparam logic [3:0] FALSE_LOCK = 4'd7;
  localparam logic [3:0] CAL_FAIL = 4'd8;

  localparam logic [9:0] START_LAST = 10'd15;
  localparam logic [9:0] RELEASE_LAST = 10'd31;
  localparam logic [2:0] SIDE_SAMPLES = 3'd4;
  localparam logic [1:0] ORDER_LAST = 2'd3;
  localparam logic [2:0] LOL_LAST = 3'd7;
  localparam logic [3:0] RESTART_LIMIT = 4'd8;

  logic [3:0] next;
  logic [1:0] settle;
  logic [1:0] step;
  logic [2:0] result;
  logic [9:0] timer;
  logic [7:0] in_window_run;
  logic [2:0] side_run;
  logic [1:0] wrong_run;
  logic [2:0] out_run;
  logic [8:0] dcc_timer;
  logic [4:0] restarts, timeouts, lol_events;
  logic first_pass;
  logic [2:0] chosen_band;

  // decisions
  wire in_window = !win_early && !win_late;
  wire order_wrong = &order;
  wire early = lead && !order_wrong;
  wire preset = start_preset && first_pass;
  wire settled = settle == 2'd3;

  wire [9:0] dwell_last = {2'b0, dwell_units, 4'b0} - 10'd1;
  wire [7:0] lock_target = {lock_units, 4'b0};
  wire [9:0] timeout_last = {timeout_units, 6'b0} - 10'd1;
  wire [8:0] dcc_target = {dcc_units, 5'b0};
  wire dcc_settled = dcc_timer >= dcc_target;

  wire dwell_done = timer == dwell_last;
  wire [2:0] trial = step == 2'd3 ? 3'd0 : result | (3'd4 >> step);
  wire [2:0] result_next = early ? trial : result;

  wire side_agrees = timer != 10'd0 && lead == lead_q;
  wire [2:0] side_run_next = side_agrees ? side_run + 3'd1 : 3'd1;
  wire side_decided = side_run_next == SIDE_SAMPLES || timer == RELEASE_LAST;

  wire order_failed = order_wrong && wrong_run == ORDER_LAST;
  wire [7:0] in_window_next = !in_window ? 8'd0 : in_window_run == 8'hff ? in_window_run : in_window_run + 8'd1;
  wire lock_reached = in_window_next >= lock_target && dcc_settled;
  wire timed_out = dcc_settled && timer == timeout_last;
  wire lol_reached = !in_window && out_run == LOL_LAST;

  wire [3:0] resume = !auto_band || chosen ? START : SEARCH;
  wire [3:0] wrong_order_exit = auto_restart ? RESTART : FALSE_LOCK;
  wire [3:0] after_restart = attempts == RESTART_LIMIT ? CAL_FAIL : auto_band ? SEARCH : START;
  wire halted = state == RESET || state == FALSE_LOCK || state == CAL_FAIL;

  // next state
  always_comb begin
    next = state;
    if (!enable)
      next = RESET;
    else if (no_clock && !halted)
      next = resume;
    else
      case (state)
        // the pending and busy flags need two cycles after the reset release to arrive, so RESET
        // waits three cycles and then until a set written while clk625 was stopped has been sent.
        RESET:
          if (settled && !config_pending)
            next = auto_band ? SEARCH : START;
        SEARCH:
          if (dwell_done && step == 2'd3)
            next = early ? START : CAL_FAIL;
          else if (dwell_done && step == 2'd2 && result_next != 3'd0)
            next = START;
        START:
          if (timer == START_LAST)
            next = RELEASE;
        RELEASE:
          if (side_decided)
            next = ACQUIRE;
        ACQUIRE:
          if (order_failed)
            next = wrong_order_exit;
          else if (lock_reached)
            next = LOCKED;
          else if (timed_out)
            next = RESTART;
        LOCKED:
          if (order_failed)
            next = wrong_order_exit;
          else if (lol_reached)
            next = START;
        RESTART:
          next = after_restart;
        FALSE_LOCK, CAL_FAIL:
          next = state;
        default:
          next = RESET;
      endcase
  end

  // search steps and the chosen band
  wire search_restarts = next == SEARCH && (state != SEARCH || no_clock);
  wire search_moves = state == SEARCH && dwell_done;
  wire [1:0] step_next = search_restarts ? 2'd0
                       : !search_moves ? step
                       : step == 2'd2 && result_next == 3'd0 ? 2'd3 : step + 2'd1;
  wire [2:0] result_next_held = search_restarts ? 3'd0 : search_moves ? result_next : result;
  wire [2:0] trial_next = step_next == 2'd3 ? 3'd0 : result_next_held | (3'd4 >> step_next);

  logic chosen_next;
  logic [2:0] chosen_band_next;

  always_comb begin
    chosen_next = chosen;
    chosen_band_next = chosen_band;
    if (next == RESET || search_restarts)
      chosen_next = 1'b0;
    if (state == SEARCH && next == START) begin
      chosen_next = 1'b1;
      chosen_band_next = step == 2'd3 ? 3'd0 : result_next;
    end
    if (state == RESET && next == START) begin
      chosen_next = 1'b1;
      chosen_band_next = manual_band;
    end
  end

  wire [2:0] band_next = next == SEARCH ? trial_next : !auto_band ? manual_band : chosen_band_next;

  // state, timers and counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= RESET;
      settle <= '0;
      step <= '0;
      result <= '0;
      timer <= '0;
      in_window_run <= '0;
      side_run <= '0;
      wrong_run <= '0;
      out_run <= '0;
      dcc_timer <= '0;
      chosen <= 1'b0;
      chosen_band <= '0;
      attempts <= '0;
      restarts <= '0;
      timeouts <= '0;
      lol_events <= '0;
      restarts_gray <= '0;
      timeouts_gray <= '0;
      lol_gray <= '0;
      false_lock_toggle <= 1'b0;
      first_pass <= 1'b1;
      lead_q <= 1'b0;
    end else begin
      state <= next;

      if (next != state || (no_clock && !halted) || search_moves)
        timer <= '0;
      else if (state != ACQUIRE || dcc_settled)
        timer <= timer + 10'd1;

      // reset settling and fresh start
      if (state == RESET) begin
        if (!settled)
          settle <= settle + 2'd1;
        first_pass <= 1'b1;
        attempts <= '0;
      end else begin
        settle <= '0;
      end

      // band search
      step <= step_next;
      result <= result_next_held;
      chosen <= chosen_next;
      chosen_band <= chosen_band_next;

      // side taken from equal early/late samples
      if (state == RELEASE) begin
        side_run <= side_run_next;
        lead_q <= lead;
      end

      // lock, order and loss-of-lock runs
      in_window_run <= state == ACQUIRE ? in_window_next : 8'd0;
      wrong_run <= (state == ACQUIRE || state == LOCKED) && order_wrong && !order_failed ? wrong_run + 2'd1 : 2'd0;
      out_run <= state == LOCKED && !in_window && !lol_reached ? out_run + 3'd1 : 3'd0;

      // dcc settling since its last hold, counted only while it integrates
      if (dcc_hold || no_clock)
        dcc_timer <= '0;
      else if ((rel || force_mid) && !dcc_settled)
        dcc_timer <= dcc_timer + 9'd1;

      // events
      if (next == RESTART && state != RESTART) begin
        attempts <= attempts + 4'd1;
        restarts <= restarts + 5'd1;
        restarts_gray <= (restarts + 5'd1) ^ ((restarts + 5'd1) >> 1);
        first_pass <= 1'b0;
      end
      if (state == ACQUIRE && next == RESTART && !order_failed) begin
        timeouts <= timeouts + 5'd1;
        timeouts_gray <= (timeouts + 5'd1) ^ ((timeouts + 5'd1) >> 1);
      end
      if (order_failed && (next == RESTART || next == FALSE_LOCK))
        false_lock_toggle <= !false_lock_toggle;
      if (state == LOCKED && next == START) begin
        lol_events <= lol_events + 5'd1;
        lol_gray <= (lol_events + 5'd1) ^ ((lol_events + 5'd1) >> 1);
      end
      if (next == LOCKED)
        attempts <= '0;
    end
  end

  // registered outputs from the next state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      force_top <= 1'b1;
      force_mid <= 1'b0;
      rel <= 1'b0;
      dcc_hold <= 1'b1;
      band <= '0;
      locked <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      force_top <= next == RESET
                || next == SEARCH && step_next == 2'd3
                || next == START && !preset
                || next == RESTART || next == CAL_FAIL;
      force_mid <= next == SEARCH && step_next != 2'd3;
      rel <= next == ACQUIRE || next == LOCKED;
      dcc_hold <= next == RESET;
      locked <= next == LOCKED;
      cal_fail <= next == CAL_FAIL;
      band <= band_next;
    end
  end

endmodule
