`timescale 1ps/1ps

module tb_lock_logic;

  localparam int PERIOD = 1600;
  localparam int FAST_PERIOD = 50;
  localparam int FAST_START = 200;

  logic clk = 1'b0;
  logic fast_clk = 1'b0;
  logic rst_n;
  logic [27:0] din;
  logic [25:0] dout;
  int failures = 0;
  int disturbed = 0;
  int start_cycles = 0;
  int release_cycles = 0;
  int fast_cycles = 0;
  time release_time = 0;
  time last_sample = 0;
  int sample_gap = 0;

  // straps: enable, no auto band, auto restart, start preset, band 5, code 21
  assign din = {fast_clk, 6'd21, 3'd5, 4'b1101, 8'h00, 1'b0, 1'b0, 1'b0, rst_n, clk, clk};

  lock_logic dut (.din(din), .dout(dout));

  always #(PERIOD / 2) clk = !clk;

  // the bench's clock, 120 cycles
  initial begin
    #FAST_START;
    repeat (240) #(FAST_PERIOD / 2) fast_clk = !fast_clk;
  end

  always @(posedge fast_clk)
    if (!dut.fast_done)
      fast_cycles++;

  wire logic_clk = dut.clk625;
  wire [3:0] state = dout[25:22];
  wire force_top = dout[0];
  wire force_mid = dout[1];
  wire rel = dout[2];
  wire lead_q = dout[3];
  wire dcc_hold = dout[4];
  wire [2:0] band = dout[7:5];

  always @(posedge logic_clk) begin
    if (dut.state == 4'd2)
      start_cycles++;
    if (dut.state == 4'd3) begin
      release_cycles++;
      if (last_sample != 0)
        sample_gap = $time - last_sample;
      last_sample = $time;
    end
  end

  always @(posedge fast_clk) begin
    #10;
    if (force_top !== 1'b0 || force_mid !== 1'b0 || dcc_hold !== 1'b0)
      disturbed++;
  end

  always @(posedge rel)
    if (release_time == 0)
      release_time = $time;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s (dout %b)", $time, what, dout);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    #(FAST_START / 2);
    rst_n = 1'b1;
    wait (rel === 1'b1 || $time > 20000);
    #100;
    $display("release at %0t ps after %0d cycles of the bench clock", release_time, fast_cycles);
    $display("START %0d cycles, RELEASE %0d cycles %0d ps apart", start_cycles, release_cycles, sample_gap);
    check(rel === 1'b1 && release_time < 5000, "detector released within 5 ns");
    check(start_cycles == 16, "START lasts its 16 cycles");
    check(release_cycles >= 4, "side taken from four samples");
    check(sample_gap == 4 * FAST_PERIOD, "RELEASE samples four bench cycles apart");
    check(disturbed == 0, $sformatf("force or hold asserted in %0d bench cycles", disturbed));
    check(band === 3'd5 && lead_q === 1'b0, "strapped band, ref side");
    check(dout[21] === 1'b1 && state === 4'd4, "configured and acquiring");
    check(dut.dut.ctrl.interpolator.target === 6'd21, "strapped code");

    // the product's clock takes over at its next falling edge
    @(negedge clk);
    #200;
    check(dut.real_clk625 === 1'b1 && dut.real_pclk === 1'b0 || dut.real_pclk === 1'b1,
          "clk625 handed to the divider");
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "lock wrapper testbench failed");
    $finish;
  end

endmodule
