`timescale 1ps/1ps

module tb_lock_logic;

  localparam int PERIOD = 1600;
  localparam int FAST_PERIOD = 100;

  logic clk = 1'b0;
  logic fast_clk = 1'b0;
  int fast_cycles = 0;
  logic rst_n;
  logic [27:0] din;
  logic [25:0] dout;
  int failures = 0;
  int disturbed = 0;
  int cycles = 0;

  // straps: enable, no auto band, auto restart, start preset, band 5, code 21
  assign din = {fast_clk, 6'd21, 3'd5, 4'b1101, 8'h00, 1'b0, 1'b0, 1'b0, rst_n, clk, clk};

  lock_logic dut (.din(din), .dout(dout));

  always #(PERIOD / 2) clk = !clk;

  // the bench's fast clock for the first 60 of its cycles
  initial begin
    #(PERIOD / 2);
    repeat (120) #(FAST_PERIOD / 2) fast_clk = !fast_clk;
  end

  always @(posedge fast_clk)
    if (!dut.fast_done)
      fast_cycles++;

  wire force_top = dout[0];
  wire force_mid = dout[1];
  wire rel = dout[2];
  wire lead_q = dout[3];
  wire dcc_hold = dout[4];
  wire [2:0] band = dout[7:5];

  always @(posedge clk) begin
    #100;
    cycles++;
    if (force_top !== 1'b0 || force_mid !== 1'b0 || dcc_hold !== 1'b0)
      disturbed++;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s (dout %b)", $time, what, dout);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    while (!dut.fast_done && cycles < 200)
      @(posedge clk);
    check(dut.fast_done && dout[25:22] === 4'd2 && dut.dut.ctrl.sequencer.timer === 10'd12,
          "the fast clock ends with four cycles of START left");
    check(dout[21] === 1'b1, "configured on the fast clock");
    while (dout[25:22] === 4'd0 && cycles < 200) begin
      @(posedge clk);
      #200;
      check(dut.state !== 4'd0 || dut.dut.dout[0] === 1'b1 && dut.dut.dout[4] === 1'b1,
            "the product forces and holds in RESET");
    end
    while (rel !== 1'b1 && cycles < 200)
      @(posedge clk);
    #200;
    $display("release after %0d cycles", cycles);
    $display("fast clock cycles %0d", fast_cycles);
    check(rel === 1'b1 && cycles < 14, "detector released within 14 cycles of the product's clock");
    check(fast_cycles > 20 && fast_cycles < 50, "writes, RESET and START on the fast clock");
    check(disturbed == 0, $sformatf("force or hold asserted in %0d cycles", disturbed));
    check(band === 3'd5 && lead_q === 1'b0, "strapped band, ref side");
    check(dout[21] === 1'b1 && dout[25:22] === 4'd4, "configured and acquiring");
    check(dut.dut.ctrl.interpolator.target === 6'd21, "strapped code");
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "lock wrapper testbench failed");
    $finish;
  end

endmodule
