`timescale 1ps/1ps

// Bench-only stand-in for rtl/lulvane_sync.sv, compiled in its place by the
// logic bench's random_sync build. Each bit takes a change of d one cycle late
// at random, as a metastable first flop that resolves to the old value would,
// and never twice in a row, so a bit is late by 0 or 1 cycle and never reorders.
module lulvane_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] missed;
  integer misses = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      missed <= '0;
      q <= '0;
    end else begin
      for (int i = 0; i < WIDTH; i++) begin
        if (d[i] !== meta[i] && !missed[i] && $urandom_range(1, 0) == 1) begin
          missed[i] <= 1'b1;
          misses = misses + 1;
        end else begin
          meta[i] <= d[i];
          missed[i] <= 1'b0;
        end
      end
      q <= meta;
    end
  end

endmodule
