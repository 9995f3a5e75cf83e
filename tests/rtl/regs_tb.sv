// Self-checking testbench of regs: reset values, overrides, trim table and register, read-back, unknown addresses.
`timescale 1ps / 1ps

module regs_tb;

  localparam time PERIOD = 4000;

  logic        refclk = 1'b1, rst_n;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        preset, restart, band_force, code_force;
  logic [2:0]  band_value;
  logic [8:0]  code_value;
  logic [2:0]  band = 3'd4;
  logic [1:0]  trim;
  logic        lock = 1'b0, cal_fail = 1'b0, bias_en = 1'b0, pump_en = 1'b0;
  logic [1:0]  fail_cause = 2'd0;
  logic [3:0]  state = 4'd0;
  logic [15:0] code = 16'd0;
  logic [9:0]  count = 10'd0;

  regs dut (.*);

  // One register block for each reset band, on the same inputs.
  logic [1:0]  band_trim[8];
  logic [15:0] band_rdata[8];

  for (genvar b = 0; b < 8; b++) begin : reset_band
    regs #(.RESET_BAND(b)) dut (
        .refclk(refclk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(band_rdata[b]),
        .preset(), .restart(), .band_force(), .band_value(), .code_force(), .code_value(),
        .band(band), .trim(band_trim[b]), .lock(lock), .cal_fail(cal_fail), .bias_en(bias_en), .pump_en(pump_en),
        .fail_cause(fail_cause), .state(state), .code(code), .count(count)
    );
  end

  function automatic logic [1:0] table_trim(int band_number);
    return band_number < 3 ? 2'd3 : band_number == 3 ? 2'd2 : band_number < 6 ? 2'd1 : 2'd0;
  endfunction

  always #(PERIOD / 2) refclk = ~refclk;

  `include "tally.svh"

  // REGISTER PORT
  task automatic write(logic [3:0] address, logic [15:0] data);
    @(posedge refclk);
    addr = address;
    wdata = data;
    we = 1'b1;
    tick();
    we = 1'b0;
  endtask

  task automatic read(logic [3:0] address, output logic [15:0] data);
    @(posedge refclk);
    addr = address;
    tick();
    data = rdata;
  endtask

  task automatic expect_read(logic [3:0] address, logic [15:0] expected, string label);
    logic [15:0] word;
    read(address, word);
    expect_true(word === expected, $sformatf("%s: read %h at %h, expected %h", label, word, address, expected));
  endtask

  // Outputs packed for comparison: preset, band force and value, code force and value, trim.
  function automatic logic [16:0] outputs();
    return {preset, band_force, band_value, code_force, code_value, trim};
  endfunction

  task automatic reset_registers();
    @(posedge refclk);
    #1 rst_n = 1'b0;
    tick();
    #1 rst_n = 1'b1;
  endtask

  initial run();

  task automatic run();
    logic [16:0] held;
    logic [15:0] word;
    int pulses;

    // RESET
    begin_test("reset values without a clock edge");
    rst_n = 1'b1;
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    expect_true(preset === 1'b0 && restart === 1'b0, "CONTROL outputs");
    expect_true(band_force === 1'b0 && band_value === 3'd4, $sformatf("BAND force %b value %0d", band_force, band_value));
    expect_true(code_force === 1'b0 && code_value === 9'd256, $sformatf("CODE force %b value %0d", code_force, code_value));
    expect_true(trim === 2'd1 && rdata === 16'd0, $sformatf("trim %0d rdata %h", trim, rdata));
    tick(2);
    expect_true(trim === 2'd1, $sformatf("trim %0d after edges in reset", trim));
    rst_n = 1'b1;
    end_test();

    // TRIM in reset is the table's trim for the reset band; the TRIM register still resets to 1.
    begin_test("TRIM in reset from the table for each RESET_BAND, then from the band");
    band = 3'd6;
    @(posedge refclk);
    rst_n = 1'b0;
    #1;
    for (int b = 0; b < 8; b++)
      expect_true(band_trim[b] === table_trim(b), $sformatf("RESET_BAND %0d: trim %0d in reset", b, band_trim[b]));
    tick(2);
    for (int b = 0; b < 8; b++)
      expect_true(band_trim[b] === table_trim(b), $sformatf("RESET_BAND %0d: trim %0d after edges in reset", b, band_trim[b]));
    @(posedge refclk);
    rst_n = 1'b1;
    #1;
    for (int b = 0; b < 8; b++)
      expect_true(band_trim[b] === table_trim(b), $sformatf("RESET_BAND %0d: trim %0d before the first edge", b, band_trim[b]));
    tick();
    for (int b = 0; b < 8; b++)
      expect_true(band_trim[b] === 2'd0, $sformatf("RESET_BAND %0d: trim %0d in band 6", b, band_trim[b]));
    addr = 4'h3;
    tick();
    for (int b = 0; b < 8; b++)
      expect_true(band_rdata[b] === 16'h0001, $sformatf("RESET_BAND %0d: TRIM register reads %h", b, band_rdata[b]));
    addr = 4'h0;
    band = 3'd4;
    tick();
    end_test();

    begin_test("reset words read back");
    expect_read(4'h0, 16'h0000, "CONTROL");
    expect_read(4'h1, 16'h0004, "BAND");
    expect_read(4'h2, 16'h0100, "CODE");
    expect_read(4'h3, 16'h0001, "TRIM");
    end_test();

    begin_test("read-back is registered: the word at addr one falling edge later");
    @(posedge refclk);
    addr = 4'h1;
    #1;
    expect_true(rdata !== 16'h0004, "BAND word before the falling edge");
    tick();
    expect_true(rdata === 16'h0004, $sformatf("BAND word %h after the falling edge", rdata));
    end_test();

    // OVERRIDES
    begin_test("BAND: value and force bit");
    write(4'h1, 16'h0006);
    expect_true(band_force === 1'b0 && band_value === 3'd6, "value without force");
    expect_read(4'h1, 16'h0006, "BAND");
    write(4'h1, 16'hFFFD);
    expect_true(band_force === 1'b1 && band_value === 3'd5, "value with force");
    expect_read(4'h1, 16'h8005, "BAND, unused bits read 0");
    write(4'h1, 16'h0002);
    expect_true(band_force === 1'b0 && band_value === 3'd2, "force cleared");
    end_test();

    begin_test("CODE: value and force bit");
    write(4'h2, 16'h01FF);
    expect_true(code_force === 1'b0 && code_value === 9'd511, "value without force");
    write(4'h2, 16'hFE00);
    expect_true(code_force === 1'b1 && code_value === 9'd0, "value with force");
    expect_read(4'h2, 16'h8000, "CODE, unused bits read 0");
    write(4'h2, 16'h812C);
    expect_read(4'h2, 16'h812C, "CODE 300 forced");
    write(4'h2, 16'h012C);
    expect_true(code_force === 1'b0 && code_value === 9'd300, "force cleared");
    end_test();

    begin_test("CONTROL: PRESET held, RESTART one cycle and reads 0");
    write(4'h0, 16'h0001);
    expect_true(preset === 1'b1 && restart === 1'b0, "PRESET write");
    expect_read(4'h0, 16'h0001, "CONTROL");
    pulses = 0;
    @(posedge refclk);
    addr = 4'h0;
    wdata = 16'h0003;
    we = 1'b1;
    tick();
    we = 1'b0;
    for (int n = 0; n < 8; n++) begin
      pulses += restart === 1'b1;
      tick();
    end
    expect_true(pulses == 1, $sformatf("RESTART high for %0d cycles", pulses));
    expect_true(preset === 1'b1, "PRESET lost with RESTART");
    expect_read(4'h0, 16'h0001, "CONTROL after RESTART");
    write(4'h0, 16'h0000);
    expect_true(preset === 1'b0 && restart === 1'b0, "PRESET cleared");
    // A write of 0 to RESTART, or a write elsewhere with bit 1 set, gives no pulse.
    write(4'h1, 16'h0002);
    expect_true(restart === 1'b0, "RESTART from a BAND write");
    end_test();

    // BAND TO TRIM TABLE
    // TRIM is registered: it follows the band one falling edge later.
    begin_test("trim table: trim 3 in bands 0 to 2, 2 in band 3, 1 in bands 4 and 5, 0 in bands 6 and 7");
    write(4'h3, 16'h0003);
    for (int b = 0; b < 8; b++) begin
      @(posedge refclk);
      band = 3'(b);
      #1;
      expect_true(trim === table_trim(b == 0 ? 4 : b - 1), $sformatf("band %0d: trim %0d before the falling edge", b, trim));
      tick();
      expect_true(trim === table_trim(b), $sformatf("band %0d: trim %0d", b, trim));
    end
    expect_read(4'h3, 16'h0003, "TRIM value without force");
    end_test();

    begin_test("trim force overrides the table in every band, one falling edge after the write");
    for (int t = 0; t < 4; t++) begin
      write(4'h3, 16'h8000 | 16'(t));
      expect_true(trim === (t == 0 ? table_trim(7) : 2'(t - 1)), $sformatf("forced %0d: trim %0d at the write's edge", t, trim));
      tick();
      for (int b = 0; b < 8; b++) begin
        band = 3'(b);
        tick();
        expect_true(trim === 2'(t), $sformatf("forced %0d, band %0d: trim %0d", t, b, trim));
      end
      expect_read(4'h3, 16'h8000 | 16'(t), "TRIM forced");
    end
    band = 3'd4;
    write(4'h3, 16'h0002);
    expect_true(trim === 2'd3, "trim left the forced value at the write's edge");
    tick();
    expect_true(trim === 2'd1, "trim not back to the table after force cleared");
    end_test();

    // STATUS, LEVEL, COUNT
    begin_test("STATUS: each field in place, bit 7 reads 0");
    lock = 1'b1;
    expect_read(4'h4, 16'h0141, "LOCK");
    lock = 1'b0;
    cal_fail = 1'b1;
    expect_read(4'h4, 16'h0142, "CAL_FAIL");
    cal_fail = 1'b0;
    bias_en = 1'b1;
    expect_read(4'h4, 16'h0144, "BIAS_EN");
    bias_en = 1'b0;
    pump_en = 1'b1;
    expect_read(4'h4, 16'h0148, "PUMP_EN");
    pump_en = 1'b0;
    // The trim field reads the registered TRIM, so a band change takes an edge before the read.
    band = 3'd7;
    tick();
    expect_read(4'h4, 16'h0070, "band 7, trim 0 from the table");
    band = 3'd0;
    tick();
    expect_read(4'h4, 16'h0300, "band 0, trim 3 from the table");
    write(4'h3, 16'h8003);
    tick();
    expect_read(4'h4, 16'h0300, "trim 3");
    write(4'h3, 16'h0000);
    tick();
    fail_cause = 2'd3;
    expect_read(4'h4, 16'h0F00, "fail cause 3");
    fail_cause = 2'd2;
    expect_read(4'h4, 16'h0B00, "fail cause 2");
    fail_cause = 2'd0;
    state = 4'd6;
    expect_read(4'h4, 16'h6300, "state 6");
    state = 4'hF;
    {lock, cal_fail, bias_en, pump_en, band, fail_cause} = '1;
    write(4'h3, 16'h8003);
    tick();
    expect_read(4'h4, 16'hFF7F, "all fields high");
    write(4'h3, 16'h0000);
    {lock, cal_fail, bias_en, pump_en, band, fail_cause, state} = '0;
    band = 3'd4;
    tick();
    end_test();

    begin_test("STATUS follows its inputs one falling edge later");
    read(4'h4, word);
    lock = 1'b1;
    #1;
    expect_true(rdata[0] === 1'b0, "LOCK before the falling edge");
    tick();
    expect_true(rdata[0] === 1'b1, "LOCK after the falling edge");
    lock = 1'b0;
    end_test();

    begin_test("LEVEL and COUNT read back");
    code = 16'h8000 | 16'h0055;
    expect_read(4'h5, 16'h8055, "LEVEL");
    code = 16'h7FFF;
    expect_read(4'h5, 16'h7FFF, "LEVEL");
    count = 10'h3FF;
    expect_read(4'h6, 16'h03FF, "COUNT");
    count = 10'd64;
    expect_read(4'h6, 16'h0040, "COUNT");
    end_test();

    // UNKNOWN ADDRESSES
    begin_test("writes to read-only and unknown addresses do nothing");
    write(4'h0, 16'h0001);
    write(4'h1, 16'h8003);
    write(4'h2, 16'h8123);
    write(4'h3, 16'h8002);
    tick();
    held = outputs();
    for (int a = 4; a < 16; a++) begin
      write(4'(a), 16'hFFFF);
      expect_true(outputs() === held && restart === 1'b0, $sformatf("write to %h changed an output", a));
    end
    expect_read(4'h0, 16'h0001, "CONTROL");
    expect_read(4'h1, 16'h8003, "BAND");
    expect_read(4'h2, 16'h8123, "CODE");
    expect_read(4'h3, 16'h8002, "TRIM");
    end_test();

    begin_test("unknown addresses read 0");
    code = 16'hFFFF;
    count = 10'h3FF;
    for (int a = 7; a < 16; a++) expect_read(4'(a), 16'h0000, "unknown");
    end_test();

    begin_test("no write with we low");
    held = outputs();
    @(posedge refclk);
    for (int a = 0; a < 4; a++) begin
      addr = 4'(a);
      wdata = 16'h0000;
      tick();
    end
    expect_true(outputs() === held, "outputs changed without we");
    end_test();

    begin_test("reset returns every register to its reset value");
    reset_registers();
    expect_true(outputs() === {1'b0, 1'b0, 3'd4, 1'b0, 9'd256, 2'd1}, "outputs after reset");
    expect_read(4'h1, 16'h0004, "BAND");
    expect_read(4'h2, 16'h0100, "CODE");
    expect_read(4'h3, 16'h0001, "TRIM");
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule
