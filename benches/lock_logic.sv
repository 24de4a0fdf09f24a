`timescale 1ps/1ps

module lock_logic (
  input  logic [27:0] din,
  output logic [25:0] dout
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] PI = 3'd2;

  wire clk625_in = din[0];
  wire pclk_in = din[1];
  wire fast_clk = din[27];
  wire rst_n = din[2];
  wire [10:0] detector = din[13:3];
  wire [3:0] control = din[17:14];
  wire start_preset = din[17];
  wire [2:0] manual_band = din[20:18];
  wire [5:0] code = din[26:21];

  logic [1:0] reset_meta;
  logic [3:0] cycle;
  logic written, configured, left_reset;
  logic fast_done, real_clk625, real_pclk;
  logic [1:0] divide;
  logic [38:0] logic_out;

  wire [3:0] state = dut.ctrl.sequencer.state;

  // Under start_preset nothing the logic drives reaches the analog before RELEASE, so the bench
  // clock runs the writes, RESET, START and RELEASE. In RELEASE it passes one edge in four, so
  // each of the side samples sees a fresh decision of the early/late flop. After the release
  // each clock passes to the product's own on one of that clock's falling edges, while both are low.
  always_ff @(negedge fast_clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_done <= 1'b0;
      divide <= '0;
    end else begin
      if (logic_out[2])
        fast_done <= 1'b1;
      divide <= state == 4'd3 ? divide + 2'd1 : 2'd0;
    end
  end

  always_ff @(negedge clk625_in or negedge rst_n) begin
    if (!rst_n)
      real_clk625 <= 1'b0;
    else if (fast_done)
      real_clk625 <= 1'b1;
  end

  always_ff @(negedge pclk_in or negedge rst_n) begin
    if (!rst_n)
      real_pclk <= 1'b0;
    else if (fast_done)
      real_pclk <= 1'b1;
  end

  wire fast = fast_clk && !fast_done && divide == 2'd0;
  wire clk625 = real_clk625 ? clk625_in : fast;
  wire pclk = real_pclk ? pclk_in : fast;

  // bus master
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= '0;
      cycle <= '0;
    end else begin
      reset_meta <= {reset_meta[0], 1'b1};
      if (reset_meta[1] && !written)
        cycle <= cycle + 4'd1;
    end
  end

  assign written = cycle == 4'd6;

  // BAND, PI, then CTRL, one write every two cycles
  wire [2:0] write_index = cycle[3:1];
  wire psel = !written && reset_meta[1];
  wire penable = cycle[0];
  wire [2:0] paddr = write_index == 3'd0 ? BAND : write_index == 3'd1 ? PI : CTRL;
  wire [15:0] pwdata = write_index == 3'd0 ? {13'b0, manual_band}
                     : write_index == 3'd1 ? {10'b0, code} : {12'b0, control};

  // clk625 reaches the logic only after the writes, so RESET is left on the strapped values.
  always_ff @(negedge clk625 or negedge rst_n) begin
    if (!rst_n)
      configured <= 1'b0;
    else if (written)
      configured <= 1'b1;
  end

  always_ff @(posedge clk625 or negedge rst_n) begin
    if (!rst_n)
      left_reset <= 1'b0;
    else if (state != 4'd0)
      left_reset <= 1'b1;
  end

  lulvane_logic dut (
    .din({detector, rst_n, pclk, clk625 && configured}),
    .bus_in({pwdata, paddr, 1'b1, penable, psel}),
    .dout(logic_out[20:0]),
    .bus_out(logic_out[38:21])
  );

  // with the preset strap the force, hold and release stay low until RESET is left, so the vctrl
  // and trim that the deck starts from stand for a state loaded before the run.
  wire hold_preset = start_preset && !left_reset && state == 4'd0;

  assign dout = {state, configured, logic_out[20:5],
                 logic_out[4] && !hold_preset, logic_out[3], logic_out[2] && !hold_preset,
                 logic_out[1] && !hold_preset, logic_out[0] && !hold_preset};

endmodule
