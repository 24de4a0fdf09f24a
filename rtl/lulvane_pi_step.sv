`timescale 1ps/1ps

module lulvane_pi_step (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] target,
  output logic [5:0] code_gray,
  output logic [1:0] sel_even,
  output logic [1:0] sel_odd,
  output logic [7:0] weight
);

  logic [1:0] divider;
  logic [5:0] code;
  logic [1:0] even_wanted, odd_wanted;
  logic [7:0] weight_wanted;

  // code steps one LSB every 4 cycles the short way round
  wire [5:0] distance = target - code;
  wire upward = distance <= 6'd32;
  wire [5:0] code_next = upward ? code + 6'd1 : code - 6'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divider <= '0;
      code <= '0;
      code_gray <= '0;
    end else begin
      divider <= divider + 2'd1;
      if (divider == 2'd3 && distance != 6'd0) begin
        code <= code_next;
        code_gray <= code_next ^ (code_next >> 1);
      end
    end
  end

  lulvane_pi_map map (
    .code(code),
    .sel_even(even_wanted),
    .sel_odd(odd_wanted),
    .weight(weight_wanted)
  );

  // one change an edge, and a select only while its own side carries no unit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_even <= '0;
      sel_odd <= '0;
      weight <= '0;
    end else if (sel_even != even_wanted && weight == 8'hff) begin
      sel_even <= even_wanted;
    end else if (sel_odd != odd_wanted && weight == 8'h00) begin
      sel_odd <= odd_wanted;
    end else if ((weight_wanted & ~weight) != 8'h00) begin
      weight <= {weight[6:0], 1'b1};
    end else if ((weight & ~weight_wanted) != 8'h00) begin
      weight <= {1'b0, weight[7:1]};
    end
  end

endmodule
