`timescale 1ps/1ps

module lulvane_handshake #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] data,
  output logic             busy,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic             pending,
  output logic [WIDTH-1:0] q
);

  logic request, request_seen, acknowledge, acknowledge_seen;
  logic [WIDTH-1:0] held;

  // source side
  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      request <= 1'b0;
      held <= RESET_VALUE;
    end else if (send && !busy) begin
      request <= !request;
      held <= data;
    end
  end

  lulvane_sync acknowledge_sync (
    .clk(source_clk),
    .rst_n(source_rst_n),
    .d(acknowledge),
    .q(acknowledge_seen)
  );

  assign busy = request != acknowledge_seen;

  // target side
  lulvane_sync request_sync (
    .clk(target_clk),
    .rst_n(target_rst_n),
    .d(request),
    .q(request_seen)
  );

  assign pending = request_seen != acknowledge;

  // held is stable from two target cycles before pending until the acknowledge returns.
  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      acknowledge <= 1'b0;
      q <= RESET_VALUE;
    end else if (pending) begin
      acknowledge <= !acknowledge;
      q <= held;
    end
  end

endmodule
