`timescale 1ps/1ps

module reset_x;

  localparam int PERIOD = 1600;
  localparam int BUS_PERIOD = 10000;

  logic clk = 1'b0;
  logic pclk = 1'b0;
  logic rst_n;
  logic run_clock = 1'b0;
  logic [10:0] detector;
  logic [21:0] bus;
  wire [35:0] din = {bus, detector, rst_n, pclk, clk};
  wire [38:0] dout;

  lulvane_logic dut (.din(din[13:0]), .bus_in(din[35:14]), .dout(dout[20:0]), .bus_out(dout[38:21]));

  always #(PERIOD / 2) if (run_clock) clk = !clk;
  always #(BUS_PERIOD / 2) if (run_clock) pclk = !pclk;

  // Each line shows dout after a step; the script counts its x and z bits.
  task automatic show(input string name);
    $display("dout %s %b", name, dout);
  endtask

  // Reset is driven low at time zero rather than declared low, because an
  // asynchronous reset only acts on an event.
  initial begin
    rst_n = 1'b0;
    detector = 'x;
    bus = '0;
    #(BUS_PERIOD);
    show("held_no_clock");

    run_clock = 1'b1;
    #(4 * BUS_PERIOD);
    show("held_inputs_x");

    bus = '1;
    #(4 * BUS_PERIOD);
    show("held_bus_high");

    detector = '0;
    bus = '0;
    #(4 * BUS_PERIOD);
    show("held_inputs_low");

    rst_n = 1'b1;
    #(4 * BUS_PERIOD);
    show("released_inputs_low");

    $display("done");
    $finish;
  end

endmodule
