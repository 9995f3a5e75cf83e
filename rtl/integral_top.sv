// Integral path alone, run in the transistor loop from preset codes.
`timescale 1ps / 1ps

module integral_top #(
    parameter int         PRESET_CODE = 256,   // 0..511
    parameter int         PRESET_BAND = 4,     // 0..7
    parameter logic [1:0] GEAR        = 2'd2   // 1/128 LSB a cycle
) (
    input  logic        REFCLK,
    input  logic        BB,
    input  logic        RST_N,
    output logic [30:0] THERM,
    output logic [3:0]  BIN,
    output logic [6:0]  BAND,
    output logic [8:0]  CODE
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;

  always_ff @(negedge REFCLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // INTEGRATOR
  logic [15:0] code;
  logic [8:0]  dac_code;
  logic        rail;

  integrator #(
      .RESET_CODE(9'(PRESET_CODE))
  ) integral (
      .refclk       (REFCLK),
      .rst_n        (reset_sync[1]),
      .bb           (BB),
      .gear         (GEAR),
      .preset_load  (1'b0),
      .preset_code  (9'd0),
      .search_start (1'b0),
      .search_decide(1'b0),
      .count        (10'd0),
      .code         (code),
      .dac_code     (dac_code),
      .therm        (THERM),
      .bin          (BIN),
      .rail         (rail)
  );

  assign CODE = code[15:7];

  // BAND LINES
  // Line k switches capacitor k in, so band 7 leaves every line low.
  assign BAND = 7'(7'h7F << PRESET_BAND);

  // PARAMETER RANGES
  if (PRESET_CODE < 0 || PRESET_CODE > 511) begin : code_range
    $error("PRESET_CODE outside 0..511");
  end
  if (PRESET_BAND < 0 || PRESET_BAND > 7) begin : band_range
    $error("PRESET_BAND outside 0..7");
  end

endmodule
