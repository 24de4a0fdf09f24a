`timescale 1ps/1ps

module lulvane_seq #(
  parameter int START_CYCLES = 16,
  parameter int LOCK_SAMPLES = 128,
  parameter int ORDER_SAMPLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start_preset,
  input  logic       auto_restart,
  input  logic       lead,
  input  logic       win_early,
  input  logic       win_late,
  input  logic [7:0] order,
  output logic       force_top,
  output logic       rel,
  output logic       lead_q,
  output logic       dcc_hold,
  output logic       locked,
  output logic       false_lock,
  output logic       restart,
  output logic [2:0] state
);

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] START = 3'd1;
  localparam logic [2:0] RELEASE = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] RESTART = 3'd5;
  localparam logic [2:0] FALSE_LOCK = 3'd6;

  localparam int START_BITS = $clog2(START_CYCLES);
  localparam int LOCK_BITS = $clog2(LOCK_SAMPLES);
  localparam int ORDER_BITS = $clog2(ORDER_SAMPLES);
  localparam logic [START_BITS-1:0] START_LAST = START_BITS'(START_CYCLES - 1);
  localparam logic [LOCK_BITS-1:0] LOCK_LAST = LOCK_BITS'(LOCK_SAMPLES - 1);
  localparam logic [ORDER_BITS-1:0] ORDER_LAST = ORDER_BITS'(ORDER_SAMPLES - 1);

  logic [2:0] next;
  logic [START_BITS-1:0] start_count;
  logic [LOCK_BITS-1:0] lock_count;
  logic [ORDER_BITS-1:0] wrong_count;
  logic force_q;
  logic first_pass;

  wire in_window = !win_early && !win_late;
  wire order_wrong = |order;
  wire watching = state == ACQUIRE || state == LOCKED;
  wire start_done = start_count == START_LAST;
  wire lock_done = in_window && lock_count == LOCK_LAST;
  wire order_failed = watching && order_wrong && wrong_count == ORDER_LAST;

  // next state
  always_comb begin
    next = state;
    if (!enable)
      next = RESET;
    else if (order_failed)
      next = auto_restart ? RESTART : FALSE_LOCK;
    else
      case (state)
        RESET:      next = start_preset ? RELEASE : START;
        START:      if (start_done) next = RELEASE;
        RELEASE:    next = ACQUIRE;
        ACQUIRE:    if (lock_done) next = LOCKED;
        LOCKED:     next = LOCKED;
        RESTART:    next = START;
        FALSE_LOCK: next = FALSE_LOCK;
        default:    next = RESET;
      endcase
  end

  // state, counters and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= RESET;
      start_count <= '0;
      lock_count <= '0;
      wrong_count <= '0;
      force_q <= 1'b1;
      first_pass <= 1'b1;
      rel <= 1'b0;
      lead_q <= 1'b0;
      dcc_hold <= 1'b1;
      locked <= 1'b0;
      false_lock <= 1'b0;
      restart <= 1'b0;
    end else begin
      state <= next;

      if (state == START && next == START)
        start_count <= start_count + 1'b1;
      else
        start_count <= '0;

      if (state == ACQUIRE && next == ACQUIRE && in_window)
        lock_count <= lock_count + 1'b1;
      else
        lock_count <= '0;

      if (watching && order_wrong && !order_failed)
        wrong_count <= wrong_count + 1'b1;
      else
        wrong_count <= '0;

      force_q <= next == RESET || next == START || next == RESTART;
      rel <= next == ACQUIRE || next == LOCKED;
      dcc_hold <= next == RESET;
      locked <= next == LOCKED;
      restart <= next == RESTART;

      if (next == RELEASE)
        lead_q <= lead;
      if (next == RESTART || next == FALSE_LOCK)
        false_lock <= 1'b1;
      if (next == RESTART)
        first_pass <= 1'b0;
    end
  end

  // A preset start must keep its preset vctrl through reset, so the force is
  // masked until the first restart. Both terms change on one edge and cannot
  // glitch high.
  assign force_top = force_q && !(start_preset && first_pass);

endmodule
