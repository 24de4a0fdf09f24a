`timescale 1ps/1ps

module lulvane_pi_map (
  input  logic [5:0] code,
  output logic [1:0] sel_even,
  output logic [1:0] sel_odd,
  output logic [7:0] weight
);

  // odd pairs count down so that one unit moves per code step
  wire odd_pair = code[3];
  wire [1:0] quadrant = code[5:4];
  wire [3:0] step = {1'b0, code[2:0]};
  wire [3:0] units = odd_pair ? 4'd8 - step : step;

  assign sel_odd = quadrant;
  assign sel_even = odd_pair ? quadrant + 2'd1 : quadrant;

  genvar i;
  for (i = 0; i < 8; i++) begin : thermometer
    assign weight[i] = units > i;
  end

endmodule
