// Self-checking testbench of the integral path wrapper: presets, reset and gear.
`timescale 1ps / 1ps

module integral_top_tb;

  localparam time PERIOD = 4000;  // 250 MHz reference
  localparam int  COUNT = 9;      // eight default-gear wrappers, one at gear 0
  // Flat tables, entry 0 rightmost: Icarus takes no array parameter.
  localparam logic [9*COUNT-1:0] CODE_TABLE = {9'd100, 9'd511, 9'd438, 9'd365, 9'd292, 9'd219, 9'd146, 9'd73, 9'd0};
  localparam logic [3*COUNT-1:0] BAND_TABLE = {3'd7, 3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0};

  logic refclk = 1'b1;
  logic bb;     // unknown until the test drives it
  logic rst_n;

  logic [30:0] therm[COUNT];
  logic [3:0]  bin[COUNT];
  logic [6:0]  band[COUNT];
  logic [8:0]  code[COUNT];

  for (genvar i = 0; i < 8; i++) begin : wrappers
    integral_top #(
        .PRESET_CODE(int'(CODE_TABLE[9*i+:9])),
        .PRESET_BAND(int'(BAND_TABLE[3*i+:3]))
    ) dut (
        .REFCLK(refclk), .BB(bb), .RST_N(rst_n),
        .THERM(therm[i]), .BIN(bin[i]), .BAND(band[i]), .CODE(code[i])
    );
  end

  integral_top #(
      .PRESET_CODE(int'(CODE_TABLE[72+:9])),
      .PRESET_BAND(int'(BAND_TABLE[24+:3])),
      .GEAR       (2'd0)
  ) coarse (
      .REFCLK(refclk), .BB(bb), .RST_N(rst_n),
      .THERM(therm[8]), .BIN(bin[8]), .BAND(band[8]), .CODE(code[8])
  );

  always #(PERIOD / 2) refclk = ~refclk;

  `include "tally.svh"

  function automatic logic [30:0] expected_therm(int value);
    for (int k = 0; k < 31; k++) expected_therm[k] = (value >> 4) > k;
  endfunction

  function automatic logic [6:0] expected_band(int value);
    for (int k = 0; k < 7; k++) expected_band[k] = value <= k;
  endfunction

  // Icarus 13 reports some wide concatenations as unknown when no bit is, so each output is tested alone.
  function automatic bit unknown_output();
    unknown_output = 1'b0;
    for (int i = 0; i < COUNT; i++)
      unknown_output |= $isunknown(therm[i]) || $isunknown(bin[i]) || $isunknown(band[i]) || $isunknown(code[i]);
  endfunction

  function automatic bit at_preset();
    at_preset = 1'b1;
    for (int i = 0; i < COUNT; i++)
      at_preset &= code[i] == 9'(CODE_TABLE[9*i+:9]) && therm[i] == expected_therm(CODE_TABLE[9*i+:9])
                   && bin[i] == 4'(CODE_TABLE[9*i+:9]) && band[i] == expected_band(BAND_TABLE[3*i+:3]);
  endfunction

  // MONITORS
  // Any unknown output after the first reset fails, on either clock edge.
  time last_fall = 0;
  bit  reset_seen = 1'b0;
  int  glitches = 0, unknowns = 0;

  always @(negedge refclk) last_fall = $time;

  always @(therm[0] or therm[4] or therm[7] or therm[8] or bin[0] or bin[4] or bin[7] or bin[8])
    if (reset_seen && rst_n && $time != last_fall) glitches++;

  always @(refclk)
    if (reset_seen) begin
      #1;
      if (unknown_output()) unknowns++;
    end

  initial run();

  task automatic run();
    int seed = 11;

    // RESET WITH UNKNOWN INPUTS
    begin_test("outputs known and at the presets in reset, BB unknown");
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    reset_seen = 1'b1;
    expect_true(!unknown_output(), "unknown output in reset");
    expect_true(at_preset(), "outputs not at the presets in reset");
    tick(3);
    expect_true(!unknown_output() && at_preset(), "outputs move on clock edges in reset");
    end_test();

    begin_test("band lines for every preset band");
    for (int i = 0; i < COUNT; i++)
      expect_true(band[i] == expected_band(BAND_TABLE[3*i+:3]), $sformatf("BAND %b for band %0d", band[i], BAND_TABLE[3*i+:3]));
    expect_true(band[7] == 7'b0 && band[0] == 7'h7F, "band 7 must leave every line low and band 0 set every line");
    end_test();

    // SYNCHRONOUS RELEASE
    begin_test("reset release waits two falling edges");
    @(posedge refclk);
    bb = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    tick(2);
    expect_true(at_preset(), "code moved within two edges of release");
    tick();
    expect_true(code[8] == 9'd101, $sformatf("gear 0 wrapper at %0d after the third edge", code[8]));
    end_test();

    // DEFAULT GEAR
    begin_test("default gear moves 1 LSB in 128 cycles");
    tick(126);
    for (int i = 0; i < 8; i++)
      expect_true(code[i] == 9'(CODE_TABLE[9*i+:9]), $sformatf("code %0d moved before 128 steps", CODE_TABLE[9*i+:9]));
    tick();
    for (int i = 0; i < 8; i++)
      expect_true(code[i] == 9'(CODE_TABLE[9*i+:9] == 511 ? 511 : CODE_TABLE[9*i+:9] + 1),
                  $sformatf("code %0d reads %0d after 128 steps", CODE_TABLE[9*i+:9], code[i]));
    end_test();

    // RANDOM BB
    begin_test("random BB keeps every output known and consistent");
    for (int n = 0; n < 2000; n++) begin
      @(posedge refclk);
      #(PERIOD / 8) bb = 1'($urandom(seed));
      tick();
      for (int i = 0; i < COUNT; i++) begin
        int dac = 16 * $countones(therm[i]) + bin[i];

        expect_true(dac == code[i] || dac == code[i] + 1 || (code[i] == 511 && dac == 511),
                    $sformatf("DAC %0d against code %0d", dac, code[i]));
      end
    end
    end_test();

    // ASYNCHRONOUS RESET
    begin_test("reset asserts without a clock edge");
    @(posedge refclk);
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    expect_true(at_preset(), "outputs not back at the presets before the next edge");
    end_test();

    begin_test("outputs change only on the REF falling edge");
    expect_true(glitches == 0, $sformatf("%0d output changes away from a falling edge", glitches));
    end_test();

    begin_test("no unknown output from the first reset on");
    expect_true(unknowns == 0, $sformatf("%0d clock edges with an unknown output", unknowns));
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule
