// Reset test of rivclk_ctrl: output bits unknown (x or z) after reset, inputs unknown until release.
`timescale 1ps / 1ps

module reset_tb;

  localparam time PERIOD = 5333;  // 187.5 MHz

  logic        refclk = 1'b1, rst_n = 1'b1;
  logic        bb, div8, reg_we;            // unknown until the release
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        bias_en, pump_en, lock, cal_fail;
  logic [1:0]  trim;
  logic [6:0]  band;
  logic [30:0] therm;
  logic [3:0]  bin;
  logic [15:0] reg_rdata;

  rivclk_ctrl dut (
      .REFCLK(refclk), .RST_N(rst_n), .BB(bb), .DIV8(div8),
      .BIAS_EN(bias_en), .PUMP_EN(pump_en), .TRIM(trim), .BAND(band), .THERM(therm), .BIN(bin),
      .LOCK(lock), .CAL_FAIL(cal_fail),
      .REG_ADDR(reg_addr), .REG_WDATA(reg_wdata), .REG_WE(reg_we), .REG_RDATA(reg_rdata)
  );

  always #(PERIOD / 2) refclk = ~refclk;

  // Every bit of every output port, each ever found unknown counted once.
  localparam int WIDTH = 1 + 1 + 2 + 7 + 31 + 4 + 1 + 1 + 16;
  logic [WIDTH-1:0] seen = '0;

  task automatic sample();
    logic [WIDTH-1:0] word;
    word = {bias_en, pump_en, trim, band, therm, bin, lock, cal_fail, reg_rdata};
    for (int k = 0; k < WIDTH; k++)
      if (word[k] === 1'bx || word[k] === 1'bz) seen[k] = 1'b1;
  endtask

  initial begin
    // Reset asserted after time 0, then three falling edges in reset.
    #(PERIOD / 8) rst_n = 1'b0;
    #1 sample();
    repeat (3) begin
      @(negedge refclk);
      #1 sample();
    end
    // Release with known inputs, then 300 cycles of toggling BB and DIV8 at two edges a cycle.
    @(posedge refclk);
    bb = 1'b0;
    div8 = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'h4;
    reg_wdata = 16'd0;
    #(PERIOD / 4) rst_n = 1'b1;
    fork
      forever #(PERIOD / 4) div8 = ~div8;
      forever @(posedge refclk) bb <= ~bb;
      repeat (300) begin
        @(negedge refclk);
        #1 sample();
        @(posedge refclk);
        #1 sample();
      end
    join_any
    $display("unknown_outputs = %0d", $countones(seen));
    $finish;
  end

endmodule
