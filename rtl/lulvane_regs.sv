`timescale 1ps/1ps

module lulvane_regs (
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
  output logic [3:0]  control,
  output logic [2:0]  manual_band,
  output logic [5:0]  target,
  output logic [15:0] timing,
  output logic        send,
  input  logic        sending,
  output logic        busy,
  input  logic        no_clock,
  input  logic [3:0]  state,
  input  logic        chosen,
  input  logic [2:0]  band,
  input  logic [3:0]  attempts,
  input  logic [5:0]  code_gray,
  input  logic [4:0]  restarts_gray,
  input  logic [4:0]  timeouts_gray,
  input  logic [4:0]  lol_gray,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        false_lock_toggle,
  input  logic        lead_seen,
  input  logic        win_early_seen,
  input  logic        win_late_seen,
  input  logic [7:0]  order_seen
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] PI = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] COUNT = 3'd4;
  localparam logic [2:0] ORDER = 3'd5;
  localparam logic [2:0] TIMING = 3'd6;
  localparam logic [2:0] ID = 3'd7;

  localparam logic [15:0] IDENTITY = 16'h4c56;

  function automatic logic [4:0] gray_to_binary(input logic [4:0] gray);
    gray_to_binary = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3) ^ (gray >> 4);
  endfunction

  logic dirty, lol, false_lock;
  logic [4:0] lol_last;
  logic false_lock_last;

  wire write = psel && penable && pwrite;
  wire read = psel && !pwrite;

  // refused writes
  wire [15:0] writable = paddr == CTRL ? 16'h000f
                       : paddr == BAND ? 16'h0007
                       : paddr == PI ? 16'h003f
                       : paddr == STATUS ? 16'h0006
                       : paddr == TIMING ? 16'hffff : 16'h0000;
  wire timing_zero = paddr == TIMING && (pwdata[3:0] == 4'd0 || pwdata[7:4] == 4'd0 || pwdata[11:8] == 4'd0);
  wire refused = (pwdata & ~writable) != 16'h0000 || writable == 16'h0000 || timing_zero;

  wire accepted = write && !refused;
  wire control_write = accepted && paddr != STATUS;
  wire clear = accepted && paddr == STATUS;

  assign pready = 1'b1;
  assign pslverr = write && refused;

  // a write during a transfer leaves the set dirty, so it is sent again after the acknowledge.
  assign send = dirty;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      control <= 4'b0111;
      manual_band <= '0;
      target <= '0;
      timing <= 16'h6884;
      dirty <= 1'b0;
      lol <= 1'b0;
      false_lock <= 1'b0;
      lol_last <= '0;
      false_lock_last <= 1'b0;
    end else begin
      if (control_write) begin
        case (paddr)
          CTRL:    control <= pwdata[3:0];
          BAND:    manual_band <= pwdata[2:0];
          PI:      target <= pwdata[5:0];
          default: timing <= pwdata;
        endcase
      end
      if (control_write)
        dirty <= 1'b1;
      else if (!sending)
        dirty <= 1'b0;

      // sticky flags, set wins over clear
      lol_last <= lol_gray;
      false_lock_last <= false_lock_toggle;
      lol <= lol_gray != lol_last || (lol && !(clear && pwdata[1]));
      false_lock <= false_lock_toggle != false_lock_last || (false_lock && !(clear && pwdata[2]));
    end
  end

  // read back
  wire [4:0] restarts = gray_to_binary(restarts_gray);
  wire [4:0] timeouts = gray_to_binary(timeouts_gray);
  wire [4:0] lol_events = gray_to_binary(lol_gray);
  assign busy = dirty || sending;

  always_comb begin
    prdata = '0;
    if (read)
      case (paddr)
        CTRL:   prdata = {12'b0, control};
        BAND:   prdata = {9'b0, manual_band, chosen, band};
        PI:     prdata = {2'b0, target, 2'b0, code_gray};
        STATUS: prdata = {attempts, state, 2'b0, busy, no_clock, cal_fail, false_lock, lol, locked && !no_clock};
        COUNT:  prdata = {1'b0, lol_events, timeouts, restarts};
        ORDER:  prdata = {5'b0, lead_seen, win_late_seen, win_early_seen, order_seen};
        TIMING: prdata = timing;
        ID:     prdata = IDENTITY;
      endcase
  end

endmodule
