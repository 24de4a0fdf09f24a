`timescale 1ps/1ps

// the d_cosim shim for icarus carries at most 32 bits a port, so the bus has vectors of its own.
module lulvane_logic (
  input  logic [13:0] din,
  input  logic [21:0] bus_in,
  output logic [20:0] dout,
  output logic [17:0] bus_out
);

  lulvane_ctrl ctrl (
    .clk625(din[0]),
    .pclk(din[1]),
    .rst_n(din[2]),
    .lead(din[3]),
    .win_early(din[4]),
    .win_late(din[5]),
    .order(din[13:6]),
    .psel(bus_in[0]),
    .penable(bus_in[1]),
    .pwrite(bus_in[2]),
    .paddr(bus_in[5:3]),
    .pwdata(bus_in[21:6]),
    .force_top(dout[0]),
    .force_mid(dout[1]),
    .rel(dout[2]),
    .lead_q(dout[3]),
    .dcc_hold(dout[4]),
    .band(dout[7:5]),
    .sel_even(dout[9:8]),
    .sel_odd(dout[11:10]),
    .weight(dout[19:12]),
    .locked(dout[20]),
    .prdata(bus_out[15:0]),
    .pready(bus_out[16]),
    .pslverr(bus_out[17])
  );

endmodule
