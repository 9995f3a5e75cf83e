// Assertions on the controller's outputs in the model.
`timescale 1ps / 1fs

module model_checks (
    input logic        REFCLK,
    input logic        RST_N,
    input logic        BIAS_EN,
    input logic        PUMP_EN,
    input logic [1:0]  TRIM,
    input logic [6:0]  BAND,
    input logic [30:0] THERM,
    input logic [3:0]  BIN,
    input logic        LOCK,
    input logic        CAL_FAIL,
    input logic [15:0] REG_RDATA,
    input int          code
);

  int  failures = 0;
  bit  reset_seen = 0;

  task automatic fail(input string message);
    failures++;
    $display("model assertion failed at %0.3f ns: %s", $realtime / 1e3, message);
  endtask

  always @(negedge RST_N) reset_seen = 1;

  // Checked on both REF edges, once reset has been applied.
  always @(REFCLK) if (reset_seen) begin
    if ($isunknown({BIAS_EN, PUMP_EN, TRIM, BAND, THERM, BIN, LOCK, CAL_FAIL, REG_RDATA}))
      fail("unknown controller output after reset");
    if (LOCK && CAL_FAIL)
      fail("LOCK and CAL_FAIL both high");
    if (LOCK && (code <= 0 || code >= 511))
      fail($sformatf("LOCK with the code at %0d, outside 1..510", code));
    if (!$isunknown(BAND) && ((~BAND) & ((~BAND) + 7'd1)) != 7'd0)
      fail($sformatf("band lines %b are not a thermometer code", BAND));
    if (!$isunknown(THERM) && (THERM & (THERM + 31'd1)) != 31'd0)
      fail($sformatf("DAC lines %b are not a thermometer code", THERM));
  end

endmodule
