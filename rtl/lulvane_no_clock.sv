`timescale 1ps/1ps

module lulvane_no_clock #(
  parameter int GAP = 32
) (
  input  logic clk625,
  input  logic clk625_rst_n,
  input  logic pclk,
  input  logic pclk_rst_n,
  output logic no_clock
);

  localparam int GAP_BITS = $clog2(GAP);

  logic [4:0] divider;
  logic activity_seen, activity_last;
  logic [GAP_BITS-1:0] idle;

  // clk625 activity, bit 4 toggles every 16 cycles
  // the divider starts at 15, so the first toggle comes on the first edge after reset.
  always_ff @(posedge clk625 or negedge clk625_rst_n) begin
    if (!clk625_rst_n)
      divider <= 5'd15;
    else
      divider <= divider + 5'd1;
  end

  lulvane_sync activity_sync (
    .clk(pclk),
    .rst_n(pclk_rst_n),
    .d(divider[4]),
    .q(activity_seen)
  );

  // gap counter in pclk cycles
  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      activity_last <= 1'b0;
      idle <= '0;
      no_clock <= 1'b0;
    end else begin
      activity_last <= activity_seen;
      if (activity_seen != activity_last) begin
        idle <= '0;
        no_clock <= 1'b0;
      end else if (idle == GAP_BITS'(GAP - 1)) begin
        no_clock <= 1'b1;
      end else begin
        idle <= idle + 1'b1;
      end
    end
  end

endmodule
