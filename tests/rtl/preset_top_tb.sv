// Self-checking testbench of the loop bench's wrapper: reset seen without an edge, preset outputs, tracking, lock.
`timescale 1ps / 1fs

module preset_top_tb;

  localparam int PRESET_BAND = 4, PRESET_CODE = 80;

  // Counted from the RTL, in falling edges after RST_N rises: 2 synchroniser edges, the start slot of
  // START_CYCLES 8, then PUMP_EN's register. The code holds 12 cycles, then the 1/8-LSB walk takes its
  // three turns in 3 cycles at the soonest and 192 + 2 at the latest, and LOCK's register follows one
  // detection window of 128, or two.
  localparam int PUMP_CYCLE = 2 + 8 + 1;
  localparam int LOCK_SOONEST = PUMP_CYCLE + 12 + 3 + 128;
  localparam int LOCK_LATEST = PUMP_CYCLE + 12 + 192 + 2 + 2 * 128;

  logic        rst_n = 1'b0;  // low from time 0, as d_cosim gives it: no falling edge
  logic        bias_en, pump_en, lock, cal_fail;
  logic [1:0]  trim;
  logic [6:0]  band_lines;
  logic [30:0] therm;
  logic [3:0]  bin;
  logic [8:0]  code;

  `include "ring_model.svh"

  preset_top #(.PRESET_BAND(PRESET_BAND), .PRESET_CODE(PRESET_CODE)) dut (
      .REFCLK(refclk), .BB(bb), .DIV8(div8), .RST_N(rst_n),
      .THERM(therm), .BIN(bin), .BAND(band_lines), .TRIM(trim), .PUMP_EN(pump_en), .BIAS_EN(bias_en),
      .LOCK(lock), .CAL_FAIL(cal_fail), .CODE(code)
  );

  `include "tally.svh"

  function automatic bit unknown_output();
    unknown_output = $isunknown(therm) || $isunknown(bin) || $isunknown(band_lines) || $isunknown(trim)
                  || $isunknown(pump_en) || $isunknown(bias_en) || $isunknown(lock) || $isunknown(cal_fail)
                  || $isunknown(code);
  endfunction

  initial run();

  task automatic run();
    int pump_cycle = 0, lock_cycle = 0;

    begin_test("RST_N low from time 0 resets at the first REF falling edge");
    tick();
    expect_true(!unknown_output(), "unknown output after the first falling edge");
    expect_true(band_of(band_lines) == PRESET_BAND && code == 9'(PRESET_CODE) && dac_of(therm, bin) == PRESET_CODE,
                $sformatf("band %0d code %0d in reset", band_of(band_lines), code));
    expect_true(pump_en === 1'b0 && lock === 1'b0 && cal_fail === 1'b0 && trim === table_trim(PRESET_BAND), "status in reset");
    tick(2);
    @(posedge refclk);
    #1 rst_n = 1'b1;
    end_test();

    begin_test("preset held through the writes and the hold slot, pump on after the start slot, lock");
    for (int cycle = 1; cycle <= 600 && lock_cycle == 0; cycle++) begin
      tick();
      if (pump_cycle == 0 && pump_en === 1'b1) pump_cycle = cycle;
      if (lock === 1'b1) lock_cycle = cycle;
      if (cycle < PUMP_CYCLE + 12)
        expect_true(band_of(band_lines) == PRESET_BAND && dac_of(therm, bin) == PRESET_CODE,
                    $sformatf("band %0d code %0d at cycle %0d", band_of(band_lines), dac_of(therm, bin), cycle));
      if (cycle > 3) expect_true(bias_en === 1'b1, "BIAS_EN low");
      expect_true(!unknown_output(), "unknown output");
    end
    $display("  pump on at cycle %0d, LOCK at cycle %0d after release", pump_cycle, lock_cycle);
    expect_true(pump_cycle == PUMP_CYCLE, $sformatf("pump on at cycle %0d, not %0d", pump_cycle, PUMP_CYCLE));
    expect_true(lock_cycle >= LOCK_SOONEST && lock_cycle <= LOCK_LATEST,
                $sformatf("LOCK at cycle %0d, outside %0d to %0d", lock_cycle, LOCK_SOONEST, LOCK_LATEST));
    expect_true(band_of(band_lines) == PRESET_BAND && trim === table_trim(PRESET_BAND) && cal_fail === 1'b0,
                "band, trim or CAL_FAIL moved");
    expect_true(code == 9'(dut.controller.code[18:10]), "CODE differs from the integrator");
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule
