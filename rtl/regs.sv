// Register port: overrides, pump trim from the band table, status read-back.
`timescale 1ps / 1ps

module regs #(
    parameter int RESET_BAND = 4    // band in reset, whose trim TRIM reads in reset
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,        // registered: the word at addr one falling edge later
    // CONTROL
    output logic        preset,       // skip both searches, track from the band and code registers
    output logic        restart,      // one cycle
    output logic        band_force,
    output logic [2:0]  band_value,
    output logic        code_force,
    output logic [8:0]  code_value,
    // PUMP TRIM
    input  logic [2:0]  band,         // band on the BAND lines
    output logic [1:0]  trim,         // registered
    // STATUS
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        bias_en,
    input  logic        pump_en,
    input  logic [1:0]  fail_cause,
    input  logic [3:0]  state,
    input  logic [15:0] code,         // integer [15:7], the fraction's top seven bits [6:0]
    input  logic [9:0]  count
);

  // REGISTER MAP
  localparam logic [3:0] ADDR_CONTROL = 4'h0;  // [0] preset, [1] restart (write 1, reads 0)
  localparam logic [3:0] ADDR_BAND    = 4'h1;  // [2:0] band, [15] force
  localparam logic [3:0] ADDR_CODE    = 4'h2;  // [8:0] code, [15] force
  localparam logic [3:0] ADDR_TRIM    = 4'h3;  // [1:0] trim, [15] force
  localparam logic [3:0] ADDR_STATUS  = 4'h4;  // read only
  localparam logic [3:0] ADDR_LEVEL   = 4'h5;  // read only: integer [15:7], the fraction's top seven bits [6:0]
  localparam logic [3:0] ADDR_COUNT   = 4'h6;  // read only: last DIV8 count

  // BAND TO TRIM TABLE
  // Pump trim for bands 7 down to 0, band b in bits [2b+1:2b]; trims 0 to 3 give 0.75, 1.0, 1.75 and
  // 2.0 of nominal. Kf grows about as the square of the band's frequency, so the slow bands take the
  // most pump current: bands 0 to 2 trim 3, band 3 trim 2, bands 4 and 5 trim 1, bands 6 and 7 trim 0.
  localparam logic [15:0] TRIM_TABLE = {2'd0, 2'd0, 2'd1, 2'd1, 2'd2, 2'd3, 2'd3, 2'd3};

  logic       trim_force;
  logic [1:0] trim_value;

  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      preset     <= 1'b0;
      restart    <= 1'b0;
      band_force <= 1'b0;
      band_value <= 3'd4;
      code_force <= 1'b0;
      code_value <= 9'd256;
      trim_force <= 1'b0;
      trim_value <= 2'd1;
    end else begin
      restart <= we && addr == ADDR_CONTROL && wdata[1];
      if (we)
        case (addr)
          ADDR_CONTROL: preset <= wdata[0];
          ADDR_BAND:    {band_force, band_value} <= {wdata[15], wdata[2:0]};
          ADDR_CODE:    {code_force, code_value} <= {wdata[15], wdata[8:0]};
          ADDR_TRIM:    {trim_force, trim_value} <= {wdata[15], wdata[1:0]};
          default: ;
        endcase
    end

  // TRIM in reset is the table's for the reset band, so the pump's first cycles run at the trim that
  // follows.
  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) trim <= TRIM_TABLE[2*RESET_BAND+:2];
    else        trim <= trim_force ? trim_value : TRIM_TABLE[2*band+:2];

  // READ-BACK
  logic [15:0] word;

  always_comb
    case (addr)
      ADDR_CONTROL: word = {15'd0, preset};
      ADDR_BAND:    word = {band_force, 12'd0, band_value};
      ADDR_CODE:    word = {code_force, 6'd0, code_value};
      ADDR_TRIM:    word = {trim_force, 13'd0, trim_value};
      ADDR_STATUS:  word = {state, fail_cause, trim, 1'b0, band, pump_en, bias_en, cal_fail, lock};
      ADDR_LEVEL:   word = code;
      ADDR_COUNT:   word = {6'd0, count};
      default:      word = 16'd0;
    endcase

  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) rdata <= 16'd0;
    else        rdata <= word;

endmodule
