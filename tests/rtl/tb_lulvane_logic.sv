`timescale 1ps/1ps

module tb_lulvane_logic;

  localparam int PERIOD = 1600;
  localparam int BUS_PERIOD = 9990;
  localparam int LIMIT = 4000;

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] SEARCH = 4'd1;
  localparam logic [3:0] START = 4'd2;
  localparam logic [3:0] RELEASE = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCKED = 4'd5;
  localparam logic [3:0] RESTART = 4'd6;
  localparam logic [3:0] FALSE_LOCK = 4'd7;
  localparam logic [3:0] CAL_FAIL = 4'd8;

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] PI = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] COUNT = 3'd4;
  localparam logic [2:0] ORDER = 3'd5;
  localparam logic [2:0] TIMING = 3'd6;
  localparam logic [2:0] ID = 3'd7;

  logic [35:0] din;
  logic [38:0] dout;
  int failures = 0;

  lulvane_logic dut (.din(din[13:0]), .bus_in(din[35:14]), .dout(dout[20:0]), .bus_out(dout[38:21]));

  // inputs
  logic clk = 1'b0;
  logic pclk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n;
  logic lead_drive = 1'b1;
  logic win_early = 1'b0;
  logic win_late = 1'b0;
  logic [7:0] order_drive = '0;
  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [2:0] paddr = '0;
  logic [15:0] pwdata = '0;

  // search model: bands up to a limit read early, bands above another read the wrong order
  logic model_on = 1'b0;
  int early_mid = 7;
  int early_top = 7;
  int order_from = 8;
  logic lead, lead_model;
  logic [7:0] order, order_model;

  assign din = {pwdata, paddr, pwrite, penable, psel, order, win_late, win_early, lead, rst_n, pclk, clk};

  always #(PERIOD / 2) if (clock_on) clk = !clk;
  always #(BUS_PERIOD / 2) pclk = !pclk;

  // outputs
  wire force_top = dout[0];
  wire force_mid = dout[1];
  wire rel = dout[2];
  wire lead_q = dout[3];
  wire dcc_hold = dout[4];
  wire [2:0] band = dout[7:5];
  wire [1:0] sel_even = dout[9:8];
  wire [1:0] sel_odd = dout[11:10];
  wire [7:0] weight = dout[19:12];
  wire locked = dout[20];
  wire [15:0] prdata = dout[36:21];
  wire pslverr = dout[38];

  wire [3:0] state = dut.ctrl.sequencer.state;

  always_comb begin
    lead_model = int'(band) <= (force_top ? early_top : early_mid);
    order_model = int'(band) >= order_from ? 8'hff : 8'h00;
    lead = model_on ? lead_model : lead_drive;
    order = model_on ? order_model : order_drive;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s (state %0d, dout %b)", $time, what, state, dout);
    end
  endtask

  task automatic step(input int count = 1);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_state(input logic [3:0] target, output int count);
    count = 0;
    while (state !== target && count < LIMIT) begin
      step();
      count++;
    end
    if (state !== target)
      count = -1;
  endtask

  // bus
  task automatic bus_write(input logic [2:0] address, input logic [15:0] data, output logic error);
    @(posedge pclk);
    #1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    #(BUS_PERIOD - 2);
    error = pslverr;
    @(posedge pclk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    logic error;
    bus_write(address, data, error);
    check(error === 1'b0, $sformatf("write %h to %0d accepted", data, address));
  endtask

  // status takes a few pclk cycles to cross, so every read waits for it
  task automatic read(input logic [2:0] address, output logic [15:0] data);
    repeat (6) @(posedge pclk);
    #1;
    psel = 1'b1;
    paddr = address;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    #(BUS_PERIOD - 2);
    data = prdata;
    @(posedge pclk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic settle_bus();
    logic [15:0] status;
    int count = 0;
    do begin
      read(STATUS, status);
      count++;
    end while (status[5] && count < 50);
    check(!status[5], "control update delivered");
  endtask

  // clk625 is held while the registers are written, and enable is set last, so the sequencer
  // leaves RESET on the whole new set
  task automatic restart_logic(input logic [15:0] control, input logic [15:0] manual,
                               input logic [15:0] timing);
    @(negedge clk);
    clock_on = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge pclk);
    rst_n = 1'b1;
    repeat (3) @(posedge pclk);
    write(CTRL, control & 16'hfffe);
    write(TIMING, timing);
    write(BAND, manual);
    write(CTRL, control);
    clock_on = 1'b1;
    step(2);
  endtask

  // BAND then CTRL with no enable-low write first, while clk625 is stopped
  task automatic cold_start(input logic [15:0] control, input logic [15:0] manual);
    @(negedge clk);
    clock_on = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge pclk);
    rst_n = 1'b1;
    repeat (3) @(posedge pclk);
    write(BAND, manual);
    write(CTRL, control);
    clock_on = 1'b1;
    step(2);
  endtask

  // cycles spent in the present state and in the one before
  int state_cycles = 0;
  int last_cycles = 0;
  logic [3:0] state_last = RESET;
  always @(posedge clk) begin
    #50;
    if (state !== state_last) begin
      last_cycles = state_cycles;
      state_cycles = 1;
      state_last = state;
    end else begin
      state_cycles++;
    end
  end

  // present PI code in binary from the Gray readback
  function automatic logic [5:0] from_gray(input logic [5:0] gray);
    from_gray = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3) ^ (gray >> 4) ^ (gray >> 5);
  endfunction

  // selects and weights never change on one edge, resets aside
  logic [1:0] even_last = '0;
  logic [1:0] odd_last = '0;
  logic [7:0] weight_last = '0;
  logic reset_seen = 1'b0;
  int same_edge = 0;
  int weight_jumps = 0;
  int loaded_select = 0;
  always @(negedge rst_n) reset_seen = 1'b1;
  always @(posedge clk) begin
    #100;
    if (!reset_seen) begin
      if ((sel_even !== even_last || sel_odd !== odd_last) && weight !== weight_last)
        same_edge++;
      if (weight !== weight_last && weight !== {weight_last[6:0], 1'b1} && weight !== {1'b0, weight_last[7:1]})
        weight_jumps++;
      if (sel_even !== even_last && weight_last !== 8'hff || sel_odd !== odd_last && weight_last !== 8'h00)
        loaded_select++;
    end
    reset_seen = 1'b0;
    even_last = sel_even;
    odd_last = sel_odd;
    weight_last = weight;
  end

  // STATUS cal_fail against its state field, every pclk cycle
  int status_disagree = 0;
  int status_cal_fail = 0;
  always @(negedge pclk) begin
    if (dut.ctrl.registers.cal_fail !== (dut.ctrl.registers.state === CAL_FAIL))
      status_disagree++;
    if (dut.ctrl.registers.cal_fail === 1'b1)
      status_cal_fail++;
  end

  // no_clock clears within 40 pclk cycles of the clock's return
  int false_no_clock = 0;
  int clocked_for = 0;
  always @(posedge pclk) begin
    clocked_for = clock_on && rst_n ? clocked_for + 1 : 0;
    if (clocked_for > 40 && dut.ctrl.watch.no_clock !== 1'b0)
      false_no_clock++;
  end

  initial begin
    int count, guard;
    logic [15:0] data;
    logic error;

    // reset values and the outputs under reset
    // An asynchronous reset acts only on an event, so rst_n is driven low at time zero.
    rst_n = 1'b0;
    repeat (3) @(posedge pclk);
    check(force_top === 1'b1 && force_mid === 1'b0 && rel === 1'b0 && dcc_hold === 1'b1,
          "reset forces the top and holds the dcc");
    check(locked === 1'b0 && band === 3'd0 && weight === 8'h00, "status clear under reset");
    rst_n = 1'b1;
    model_on = 1'b1;
    early_mid = 5;
    read(CTRL, data);
    check(data === 16'h0007, $sformatf("CTRL resets to 7, read %h", data));
    read(TIMING, data);
    check(data === 16'h6884, $sformatf("TIMING resets to 6884, read %h", data));
    read(ID, data);
    check(data === 16'h4c56, $sformatf("ID reads 4c56, read %h", data));

    // search at the reset dwell, bands 0 to 5 early at mid-window
    wait_state(SEARCH, count);
    check(force_mid === 1'b1 && force_top === 1'b0 && dcc_hold === 1'b0, "search forces mid-window");
    wait_state(START, count);
    check(last_cycles == 3 * 64, $sformatf("three dwells of 64 cycles, saw %0d", last_cycles));
    check(band === 3'd5 && dut.ctrl.sequencer.chosen_band === 3'd5, "slowest early band chosen");
    check(force_top === 1'b1 && force_mid === 1'b0 && rel === 1'b0, "start forces the top");

    // start and release
    wait_state(RELEASE, count);
    check(last_cycles == 16, $sformatf("start lasts 16 cycles, saw %0d", last_cycles));
    check(force_top === 1'b0 && rel === 1'b0, "release drops the force first");
    wait_state(ACQUIRE, count);
    check(last_cycles == 4 && lead_q === 1'b1 && rel === 1'b1,
          $sformatf("side taken after 4 samples, saw %0d", last_cycles));
    read(BAND, data);
    check(data[2:0] === 3'd5 && data[3] === 1'b1, $sformatf("BAND reads the chosen band, read %h", data));

    // lock needs the dcc settled, 192 cycles of search and acquisition, long past here
    wait_state(LOCKED, count);
    check(last_cycles == 128, $sformatf("lock after 128 samples, saw %0d", last_cycles));
    check(locked === 1'b1, "locked pin");
    read(STATUS, data);
    check(data[0] === 1'b1 && data[11:8] === LOCKED, $sformatf("STATUS reads locked, read %h", data));
    model_on = 1'b0;

    // loss of lock after 8 samples out of window, not 7
    @(negedge clk);
    win_early = 1'b1;
    step(7);
    win_early = 1'b0;
    step(4);
    check(state === LOCKED, "7 samples out of window keep lock");
    @(negedge clk);
    win_early = 1'b1;
    step(8);
    win_early = 1'b0;
    wait_state(START, count);
    check(count >= 0 && count < 4, "8 samples out of window leave lock");
    check(band === 3'd5, "loss of lock restarts in the chosen band");
    read(STATUS, data);
    check(data[1] === 1'b1 && data[2] === 1'b0, $sformatf("lol set and false_lock clear, read %h", data));
    read(COUNT, data);
    check(data === 16'h0400, $sformatf("one loss-of-lock event, read %h", data));
    write(STATUS, 16'h0002);
    read(STATUS, data);
    check(data[1] === 1'b0, "lol cleared by writing 1");

    // fallback read at the top, then calibration failure
    model_on = 1'b1;
    early_mid = -1;
    early_top = 0;
    restart_logic(16'h0007, 16'h0000, 16'h6881);
    wait_state(SEARCH, count);
    wait_state(START, count);
    check(last_cycles == 4 * 16, $sformatf("fallback read adds a dwell, saw %0d", last_cycles));
    check(band === 3'd0, "fallback takes band 0");
    early_top = -1;
    restart_logic(16'h0007, 16'h0000, 16'h6881);
    wait_state(SEARCH, count);
    step(3 * 16 + 2);
    check(force_top === 1'b1 && force_mid === 1'b0 && band === 3'd0, "fallback read at the window top");
    wait_state(CAL_FAIL, count);
    check(count > 0 && count <= 16, "band 0 late at the top fails calibration");
    read(STATUS, data);
    check(data[3] === 1'b1 && data[11:8] === CAL_FAIL, $sformatf("STATUS reads cal_fail, read %h", data));
    step(100);
    check(state === CAL_FAIL && force_top === 1'b1 && rel === 1'b0, "calibration failure halts");

    // a wrong order counts as late
    early_mid = 7;
    early_top = 7;
    order_from = 3;
    restart_logic(16'h0007, 16'h0000, 16'h6881);
    wait_state(START, count);
    check(band === 3'd2, $sformatf("wrong order reads late, chose %0d", band));
    model_on = 1'b0;
    order_from = 8;

    // manual band skips the search, start_preset holds the preset for the same 16 cycles
    lead_drive = 1'b0;
    cold_start(16'h000d, 16'h0006);
    count = 0;
    guard = 0;
    while (state !== RELEASE && guard < LIMIT) begin
      if (state === START && (force_top !== 1'b0 || force_mid !== 1'b0 || dcc_hold !== 1'b0))
        count = LIMIT;
      if (state === START)
        count++;
      step();
      guard++;
    end
    check(count == 16, $sformatf("preset start holds no force for 16 cycles, saw %0d", count));
    check(dut.ctrl.sequencer.step === 2'd0 && dut.ctrl.sequencer.chosen_band === 3'd6,
          "both writes taken before RESET was left, no search");

    // release side from 4 equal samples after a toggling start
    count = 0;
    while (state === RELEASE && count < 6) begin
      @(negedge clk);
      lead_drive = !lead_drive;
      count++;
    end
    check(state === RELEASE && rel === 1'b0, "toggling side is not taken");
    lead_drive = 1'b0;
    wait_state(ACQUIRE, count);
    check(count >= 4 && count <= 6 && lead_q === 1'b0, $sformatf("ref side taken, %0d cycles", count));
    check(band === 3'd6, "manual band 6");
    check(dut.ctrl.sequencer.chosen === 1'b1, "manual band held as chosen");

    // dcc settling delays lock: 480 cycles from reset
    restart_logic(16'h0005, 16'h0006, 16'hf884);
    wait_state(LOCKED, count);
    check(last_cycles > 440 && dut.ctrl.sequencer.dcc_timer == 9'd480,
          $sformatf("lock waits for the dcc settling time, acquire took %0d", last_cycles));

    // three wrong-order samples are tolerated, four restart, seven of eight wrong never do
    @(negedge clk);
    order_drive = 8'hff;
    step(3);
    order_drive = 8'h00;
    step(4);
    check(state === LOCKED, "three wrong samples keep lock");
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      @(negedge clk);
      order_drive = ~(8'd1 << bit_index);
      step(8);
      order_drive = 8'h00;
      check(state === LOCKED, $sformatf("sampler %0d right keeps lock", bit_index));
    end
    read(STATUS, data);
    check(data[15:12] === 4'd0, "no restarts since lock");
    @(negedge clk);
    order_drive = 8'hff;
    step(4);
    order_drive = 8'h00;
    win_late = 1'b1;
    wait_state(RESTART, count);
    check(count >= 0 && count <= 3 && force_top === 1'b1 && rel === 1'b0, "four wrong samples restart");
    step();
    check(state === START, "manual band restarts through start");
    check(dut.ctrl.sequencer.first_pass === 1'b0 && force_top === 1'b1, "a restart forces the top despite start_preset");
    read(STATUS, data);
    check(data[2] === 1'b1 && data[15:12] === 4'd1, $sformatf("false_lock and one restart, read %h", data));
    read(COUNT, data);
    check(data[4:0] === 5'd1 && data[9:5] === 5'd0, $sformatf("one restart, no time-out, read %h", data));

    // time-out 64 cycles after the dcc settled, then eight restarts halt
    write(TIMING, 16'h0181);
    settle_bus();
    wait_state(RESTART, count);
    wait_state(ACQUIRE, count);
    wait_state(RESTART, count);
    check(last_cycles == 64, $sformatf("time-out after 64 cycles, saw %0d", last_cycles));
    wait_state(CAL_FAIL, count);
    check(count > 0, "eight restarts without lock fail calibration");
    read(COUNT, data);
    check(data[4:0] === 5'd8 && data[9:5] === 5'd7, $sformatf("eight restarts, seven of them time-outs, read %h", data));
    read(STATUS, data);
    check(data[15:12] === 4'd8 && data[3] === 1'b1, $sformatf("cal_fail after eight restarts, read %h", data));
    win_late = 1'b0;

    // wrong order without auto restart stops in FALSE_LOCK
    restart_logic(16'h0001, 16'h0003, 16'h6884);
    wait_state(LOCKED, count);
    @(negedge clk);
    order_drive = 8'hff;
    wait_state(FALSE_LOCK, count);
    check(count == 6 && rel === 1'b0 && force_top === 1'b0,
          $sformatf("false lock stops with the detector off, after %0d cycles", count));
    step(200);
    order_drive = 8'h00;
    check(state === FALSE_LOCK, "false lock holds");
    read(STATUS, data);
    check(data[2] === 1'b1 && data[11:8] === FALSE_LOCK, $sformatf("false lock reported, read %h", data));

    // a stopped clock in FALSE_LOCK keeps it
    @(negedge clk);
    clock_on = 1'b0;
    #(50 * BUS_PERIOD);
    check(force_top === 1'b1 && rel === 1'b0 && dcc_hold === 1'b1 && locked === 1'b0, "no_clock gates the outputs");
    read(STATUS, data);
    check(data[4] === 1'b1, "no_clock reported");
    clock_on = 1'b1;
    #(60 * BUS_PERIOD);
    check(state === FALSE_LOCK, "clock return leaves FALSE_LOCK alone");
    write(CTRL, 16'h0000);
    settle_bus();
    step(6);
    check(state === RESET && force_top === 1'b1 && dcc_hold === 1'b1 && rel === 1'b0,
          "enable low leaves FALSE_LOCK for RESET, which forces the top and holds the dcc");

    // clock stopped while locked: outputs gated at once, return through START in the chosen band
    restart_logic(16'h0007, 16'h0000, 16'h6881);
    model_on = 1'b1;
    early_mid = 3;
    wait_state(LOCKED, count);
    check(band === 3'd3, "searched band 3");
    model_on = 1'b0;
    @(negedge clk);
    clock_on = 1'b0;
    count = 0;
    while (rel === 1'b1 && count < 100) begin
      @(posedge pclk);
      count++;
    end
    check(count >= 32 && count <= 36, $sformatf("no_clock within 36 pclk cycles, saw %0d", count));
    check(force_top === 1'b1 && dcc_hold === 1'b1 && locked === 1'b0 && state === LOCKED,
          "outputs gated while clk625 is stopped");

    // two writes while the clock is stopped both arrive
    write(PI, 16'h0009);
    write(TIMING, 16'h6882);
    read(STATUS, data);
    check(data[5] === 1'b1, "busy while the clock is stopped");
    clock_on = 1'b1;
    wait_state(START, count);
    check(band === 3'd3, "return through START in the chosen band");
    settle_bus();
    check(dut.ctrl.config_word[12:7] === 6'd9 && dut.ctrl.config_word[16:13] === 4'd2,
          "both writes taken after the clock returned");
    wait_state(LOCKED, count);
    read(STATUS, data);
    check(data[2] === 1'b0 && data[4] === 1'b0, $sformatf("relock without false_lock, read %h", data));

    // clock stopped during the first dwell resumes the search
    model_on = 1'b1;
    early_mid = 6;
    restart_logic(16'h0007, 16'h0000, 16'h6884);
    wait_state(SEARCH, count);
    step(20);
    clock_on = 1'b0;
    #(50 * BUS_PERIOD);
    clock_on = 1'b1;
    step(4);
    check(state === SEARCH && band === 3'd4, "search starts again after the gap");
    wait_state(START, count);
    check(band === 3'd6, "searched band used after a gap in the search");
    model_on = 1'b0;

    // refused writes change nothing
    bus_write(ID, 16'h0000, error);
    check(error === 1'b1, "ID is read-only");
    bus_write(COUNT, 16'h0000, error);
    check(error === 1'b1, "COUNT is read-only");
    bus_write(ORDER, 16'h0000, error);
    check(error === 1'b1, "ORDER is read-only");
    bus_write(STATUS, 16'h0001, error);
    check(error === 1'b1, "STATUS locked bit is read-only");
    bus_write(BAND, 16'h0008, error);
    check(error === 1'b1, "band above 7 refused");
    bus_write(PI, 16'h0040, error);
    check(error === 1'b1, "code above 63 refused");
    bus_write(CTRL, 16'h0010, error);
    check(error === 1'b1, "reserved CTRL bit refused");
    bus_write(TIMING, 16'h6804, error);
    check(error === 1'b1, "zero lock count refused");
    read(TIMING, data);
    check(data === 16'h6884, "refused write left TIMING");
    read(CTRL, data);
    check(data === 16'h0007, "refused write left CTRL");

    // interpolator steps the short way with selects apart from weights
    write(PI, 16'h0009);
    settle_bus();
    step(12 * 4);
    read(PI, data);
    check(from_gray(data[5:0]) === 6'd9 && data[13:8] === 6'd9, $sformatf("code reaches 9, read %h", data));
    check(sel_even === 2'd1 && sel_odd === 2'd0 && weight === 8'h7f, "code 9 selects ph2 and ph1");
    write(PI, 16'h003e);
    settle_bus();
    step(12 * 4);
    read(PI, data);
    check(from_gray(data[5:0]) === 6'd62, $sformatf("code reaches 62, read %h", data));
    check(sel_even === 2'd0 && sel_odd === 2'd3 && weight === 8'h03, "code 62 selects ph0 and ph7");
    write(PI, 16'h0001);
    settle_bus();
    step(4 * 4);
    read(PI, data);
    check(from_gray(data[5:0]) === 6'd1, $sformatf("code wraps up to 1, read %h", data));
    check(sel_even === 2'd0 && sel_odd === 2'd0 && weight === 8'h01, "code 1 selects ph0 and ph1");
    check(same_edge == 0, $sformatf("select and weight changed together %0d times", same_edge));
    check(weight_jumps == 0, $sformatf("weight moved more than one unit %0d times", weight_jumps));
    check(loaded_select == 0, $sformatf("select moved while its side carried units %0d times", loaded_select));
    check(false_no_clock == 0, $sformatf("no_clock while clocked %0d times", false_no_clock));
    check(status_disagree == 0, $sformatf("STATUS cal_fail apart from CAL_FAIL %0d times", status_disagree));
    check(status_cal_fail > 0, "STATUS cal_fail seen");

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule
