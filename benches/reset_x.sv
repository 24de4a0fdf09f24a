`timescale 1ps/1ps

module reset_x;

  localparam int PERIOD = 1600;

  logic clk = 1'b0;
  logic rst_n;
  logic run_clock = 1'b0;
  logic [10:0] sampled_inputs;
  logic [11:0] straps;
  wire [24:0] din = {straps, sampled_inputs, rst_n, clk};
  wire [24:0] dout;

  lulvane_logic dut (.din(din), .dout(dout));

  always #(PERIOD / 2) if (run_clock) clk = !clk;

  // Each line shows dout after a step; the script counts its x and z bits.
  task automatic show(input string name);
    $display("dout %s %b", name, dout);
  endtask

  // Reset is driven low at time zero rather than declared low, because an
  // asynchronous reset only acts on an event.
  initial begin
    rst_n = 1'b0;
    sampled_inputs = 'x;
    straps = '0;
    #(PERIOD);
    show("held_no_clock");

    run_clock = 1'b1;
    #(4 * PERIOD);
    show("held_inputs_x");

    straps = '1;
    #(4 * PERIOD);
    show("held_straps_high");

    sampled_inputs = '0;
    straps = '0;
    #(4 * PERIOD);
    show("held_inputs_low");

    rst_n = 1'b1;
    #(4 * PERIOD);
    show("released_inputs_low");

    $display("done");
    $finish;
  end

endmodule
