`timescale 1ps/1ps

module tb_lulvane_logic;

  localparam int PERIOD = 1600;
  localparam int LIMIT = 2000;

  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] START = 3'd1;
  localparam logic [2:0] RELEASE = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] RESTART = 3'd5;
  localparam logic [2:0] FALSE_LOCK = 3'd6;

  logic [24:0] din;
  logic [24:0] dout;
  int failures = 0;

  lulvane_logic dut (.din(din), .dout(dout));

  // input fields
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic lead = 1'b1;
  logic win_early = 1'b0;
  logic win_late = 1'b0;
  logic [7:0] order = '0;
  logic start_preset = 1'b0;
  logic enable = 1'b1;
  logic auto_restart = 1'b1;
  logic [2:0] band_preset = 3'd5;
  logic [5:0] code_preset = 6'd0;

  assign din = {code_preset, band_preset, auto_restart, enable, start_preset,
                order, win_late, win_early, lead, rst_n, clk};

  always #(PERIOD / 2) clk = !clk;

  // output fields
  wire force_top = dout[0];
  wire rel = dout[1];
  wire lead_q = dout[2];
  wire dcc_hold = dout[3];
  wire [2:0] band = dout[6:4];
  wire [1:0] sel_even = dout[8:7];
  wire [1:0] sel_odd = dout[10:9];
  wire [7:0] weight = dout[18:11];
  wire locked = dout[19];
  wire false_lock = dout[20];
  wire restart = dout[21];
  wire [2:0] state = dout[24:22];

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s (dout = %b)", $time, what, dout);
    end
  endtask

  task automatic step(input int count = 1);
    repeat (count) @(negedge clk);
  endtask

  // cycles until the state reads target, or -1 past the limit
  task automatic wait_state(input logic [2:0] target, output int count);
    count = 0;
    while (state !== target && count < LIMIT) begin
      step();
      count++;
    end
    if (state !== target)
      count = -1;
  endtask

  task automatic reset_hold();
    @(negedge clk);
    rst_n = 1'b0;
    step(3);
    check(force_top === !start_preset && rel === 1'b0 && dcc_hold === 1'b1,
          "reset holds force, release and duty hold");
    check(state === RESET && lead_q === 1'b0 && locked === 1'b0,
          "reset state");
    check(false_lock === 1'b0 && restart === 1'b0, "reset flags");
    rst_n = 1'b1;
  endtask

  // forced start, then release on the lead side
  task automatic forced_start(input logic lead_value, output int to_release);
    int count, start_cycles;
    lead = lead_value;
    start_preset = 1'b0;
    reset_hold();
    wait_state(START, count);
    check(count > 0, "start entered");
    check(dcc_hold === 1'b0, "duty hold falls on leaving reset");
    start_cycles = 0;
    while (state === START && start_cycles < LIMIT) begin
      check(force_top === 1'b1 && rel === 1'b0, "force held through start");
      step();
      start_cycles++;
    end
    check(start_cycles == 16, $sformatf("start lasts 16 cycles, saw %0d", start_cycles));
    check(state === RELEASE && force_top === 1'b0 && rel === 1'b0,
          "release drops the force before the detector is released");
    check(lead_q === lead_value, "lead latched at release");
    to_release = count + start_cycles;
    step();
    check(state === ACQUIRE && rel === 1'b1 && lead_q === lead_value,
          "detector released one cycle after the lead latch");
  endtask

  task automatic order_wrong_for(input int samples, input logic [7:0] bits);
    @(negedge clk);
    order = bits;
    step(samples);
    order = '0;
  endtask

  task automatic code_case(input logic [5:0] code, input logic [1:0] even,
                           input logic [1:0] odd, input logic [7:0] expected);
    code_preset = code;
    #1;
    check(sel_even === even && sel_odd === odd && weight === expected,
          $sformatf("code %0d maps to even %0d odd %0d weight %b, saw %0d %0d %b",
                    code, even, odd, expected, sel_even, sel_odd, weight));
  endtask

  initial begin
    int count, to_release, seen_start;

    // reset and forced start, both lead sides
    forced_start(1'b1, to_release);
    check(to_release == 19, $sformatf("force falls 19 cycles after reset, saw %0d", to_release));
    forced_start(1'b0, to_release);

    // lock after 128 in-window samples
    wait_state(LOCKED, count);
    check(count == 128, $sformatf("lock 128 samples after release, saw %0d", count));
    check(locked === 1'b1 && rel === 1'b1, "locked flag");

    // an out-of-window sample restarts the count
    forced_start(1'b1, to_release);
    step(60);
    @(negedge clk);
    win_late = 1'b1;
    step();
    win_late = 1'b0;
    wait_state(LOCKED, count);
    check(count > 126 && count < 131, $sformatf("count restarted, saw %0d", count));

    // preset start skips the forced start and keeps the lead side
    start_preset = 1'b1;
    lead = 1'b0;
    rst_n = 1'b0;
    step(3);
    check(force_top === 1'b0, "no force under reset with a preset start");
    rst_n = 1'b1;
    seen_start = 0;
    count = 0;
    while (state !== RELEASE && count < LIMIT) begin
      if (state === START || force_top !== 1'b0)
        seen_start++;
      step();
      count++;
    end
    check(seen_start == 0 && state === RELEASE, "preset start goes straight to release");
    check(count <= 4, $sformatf("preset release %0d cycles after reset", count));
    check(lead_q === 1'b0, "preset release on the reference side");
    step();
    check(rel === 1'b1, "preset release raises rel");
    lead = 1'b1;
    start_preset = 1'b0;

    // three wrong samples are tolerated
    forced_start(1'b1, to_release);
    step(4);
    order_wrong_for(3, 8'h80);
    step(6);
    check(state === ACQUIRE && false_lock === 1'b0 && restart === 1'b0,
          "three wrong samples do not restart");

    // four wrong samples restart on every order bit
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      forced_start(1'b1, to_release);
      step(4);
      order_wrong_for(4, 8'(1) << bit_index);
      wait_state(RESTART, count);
      check(count >= 0 && count < 8, $sformatf("order bit %0d restarts", bit_index));
      check(restart === 1'b1 && force_top === 1'b1 && rel === 1'b0,
            "restart pulse forces the top");
      check(false_lock === 1'b1, "false lock set on restart");
      step();
      check(state === START && restart === 1'b0 && false_lock === 1'b1,
            "restart goes back to start and false lock stays");
      wait_state(ACQUIRE, count);
      check(false_lock === 1'b1 && lead_q === 1'b1, "false lock sticky after the new release");
    end

    // wrong order in lock restarts too
    wait_state(LOCKED, count);
    order_wrong_for(4, 8'h01);
    wait_state(RESTART, count);
    check(count >= 0 && count < 8, "wrong order in lock restarts");

    // without auto restart the sequencer stops
    auto_restart = 1'b0;
    forced_start(1'b1, to_release);
    check(false_lock === 1'b0, "false lock cleared by reset");
    step(4);
    order_wrong_for(4, 8'h10);
    wait_state(FALSE_LOCK, count);
    check(count >= 0 && count < 8, "wrong order stops in false lock");
    step(40);
    check(state === FALSE_LOCK && rel === 1'b0 && false_lock === 1'b1 && force_top === 1'b0,
          "false lock holds with the detector off");
    auto_restart = 1'b1;

    // enable low returns to reset
    enable = 1'b0;
    step(2);
    check(state === RESET && force_top === 1'b1 && dcc_hold === 1'b1, "disable returns to reset");
    enable = 1'b1;

    // band and interpolator code
    check(band === 3'd5, "band follows its preset");
    code_case(6'd0, 2'd0, 2'd0, 8'b0000_0000);
    code_case(6'd7, 2'd0, 2'd0, 8'b0111_1111);
    code_case(6'd8, 2'd1, 2'd0, 8'b1111_1111);
    code_case(6'd15, 2'd1, 2'd0, 8'b0000_0001);
    code_case(6'd16, 2'd1, 2'd1, 8'b0000_0000);
    code_case(6'd63, 2'd0, 2'd3, 8'b0000_0001);

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule
