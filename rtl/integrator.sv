// Bang-bang integrator with coarse search by count, sigma-delta dither and segmented DAC outputs.
`timescale 1ps / 1ps

module integrator #(
    parameter logic [8:0] RESET_CODE   = 9'd256,
    parameter int         TARGET_SHORT = 64,     // DIV8 edges in a trial window at the target
    parameter int         TRACK_STEP   = 1,      // 1/1024 LSB a cycle, tracking after LOCK
    parameter int         SLEW_STEP    = 40      // 1/1024 LSB a cycle, slew gear
) (
    input  logic        refclk,
    input  logic        rst_n,        // asynchronous assert
    input  logic        bb,           // 1 when DIV leads REF
    input  logic [2:0]  gear,
    input  logic        preset_load,
    input  logic [8:0]  preset_code,
    input  logic        search_start,   // first coarse trial: code 288, or 160 or 416 when the top bit is given
    input  logic        search_given,   // the band search gave the top bit
    input  logic        search_high,    // that bit: the target lies above code 256
    input  logic        search_decide,  // keep or drop the trial bit by count, load the next trial
    input  logic        level_load,   // the midpoint of two turns, fraction included
    input  logic [18:0] level_value,
    input  logic [9:0]  count,
    output logic [18:0] code,         // integer [18:10], fraction [9:0]
    output logic [8:0]  dac_code,
    output logic [30:0] therm,
    output logic [3:0]  bin,
    output logic        rail          // code at 0 or 511 for 64 cycles
);

  localparam logic [2:0] GEAR_COARSE  = 3'd0;  // 1 LSB a cycle
  localparam logic [2:0] GEAR_MEDIUM  = 3'd1;  // 1/8 LSB a cycle
  localparam logic [2:0] GEAR_ACQUIRE = 3'd2;  // 1/128 LSB a cycle, tracking until LOCK
  localparam logic [2:0] GEAR_TRACK   = 3'd4;  // TRACK_STEP, tracking after LOCK
  localparam logic [2:0] GEAR_SLEW    = 3'd5;  // SLEW_STEP

  localparam logic [18:0] CODE_TOP     = 19'h7FFFF;
  localparam logic [8:0]  INTEGER_TOP  = 9'd511;
  localparam logic [30:0] THERM_RESET  = 31'((32'd1 << RESET_CODE[8:4]) - 32'd1);

  // STEP SIZE
  logic [18:0] step;

  always_comb
    case (gear)
      GEAR_COARSE:  step = 19'd1024;
      GEAR_MEDIUM:  step = 19'd128;
      GEAR_ACQUIRE: step = 19'd8;
      GEAR_TRACK:   step = 19'(TRACK_STEP);
      GEAR_SLEW:    step = 19'(SLEW_STEP);
      default:      step = 19'd0;    // gear 3 holds the code
    endcase

  // COARSE SEARCH
  // Binary search of code[8:6], each trial at the middle of its 64-LSB step. A slow count keeps
  // the trial bit. A trial slower than the target by less than one count (1.6%, 16 to 22 LSB at the
  // 4 GHz point) may still count 64 and drop its bit, so the target lies 32 LSB above the result's
  // step to 96 LSB plus a count above it: the third decision leaves the code 80 LSB above the result's
  // step, within 48 LSB of every target in that span.
  localparam logic [5:0] SEARCH_LOW_BITS = 6'd32;
  localparam logic [6:0] SEARCH_END_LSB  = 7'd80;

  logic [2:0]  search_result, search_bit, search_kept, search_next;
  logic [9:0]  search_end;
  logic [18:0] search_code;

  assign search_kept = count < 10'(TARGET_SHORT) ? search_result | search_bit : search_result;
  assign search_next = search_kept | (search_bit >> 1);
  assign search_end  = {1'b0, search_kept, 6'd0} + 10'(SEARCH_END_LSB);
  assign search_code = search_bit == 3'b001 ? (search_end[9] ? {INTEGER_TOP, 10'd0} : {search_end[8:0], 10'd0})
                                            : {search_next, SEARCH_LOW_BITS, 10'd0};

  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      search_result <= 3'd0;
      search_bit    <= 3'd0;
    end else if (search_start) begin
      search_result <= search_given ? {search_high, 2'b00} : 3'd0;
      search_bit    <= search_given ? 3'b010 : 3'b100;
    end else if (search_decide && search_bit != 3'd0) begin
      search_result <= search_kept;
      search_bit    <= search_bit >> 1;
    end

  // SATURATING ACCUMULATOR
  logic [19:0] code_up, code_down;
  logic [18:0] code_next;

  assign code_up   = {1'b0, code} + {1'b0, step};
  assign code_down = {1'b0, code} - {1'b0, step};

  assign code_next = preset_load                            ? {preset_code, 10'd0}
                   : level_load                             ? level_value
                   : search_start                           ? {search_given ? {search_high, 2'b10} : 3'b100, SEARCH_LOW_BITS, 10'd0}
                   : search_decide && search_bit != 3'd0    ? search_code
                   : bb                                     ? (code_down[19] ? 19'd0 : code_down[18:0])
                   : code_up[19]                            ? CODE_TOP
                   :                                          code_up[18:0];

  // SIGMA-DELTA ON THE FRACTION
  logic [9:0]  residue;
  logic [10:0] residue_sum;
  logic [8:0]  integer_next, dac_next;

  assign residue_sum  = {1'b0, residue} + {1'b0, code_next[9:0]};
  assign integer_next = code_next[18:10];
  assign dac_next     = (integer_next == INTEGER_TOP) ? INTEGER_TOP
                                                      : integer_next + 9'(residue_sum[10]);

  // DECODER
  logic [30:0] therm_next;

  thermometer decoder (
      .segment(dac_next[8:4]),
      .lines  (therm_next)
  );

  // RAIL DETECTION
  logic       at_rail;
  logic [5:0] rail_count;

  assign at_rail = (integer_next == 9'd0) || (integer_next == INTEGER_TOP);

  // REGISTERS
  // Every register runs on the REF falling edge: BB has settled during REF high, and the DAC
  // then switches half a period away from the sampler's decision.
  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      code       <= {RESET_CODE, 10'd0};
      residue    <= 10'd0;
      dac_code   <= RESET_CODE;
      therm      <= THERM_RESET;
      bin        <= RESET_CODE[3:0];
      rail_count <= 6'd0;
      rail       <= 1'b0;
    end else begin
      code     <= code_next;
      residue  <= residue_sum[9:0];
      dac_code <= dac_next;
      therm    <= therm_next;
      bin      <= dac_next[3:0];

      if (!at_rail) begin
        rail_count <= 6'd0;
        rail       <= 1'b0;
      end else if (rail_count == 6'd63)
        rail <= 1'b1;
      else
        rail_count <= rail_count + 6'd1;
    end

  // PARAMETER RANGES
  if (TRACK_STEP < 1 || TRACK_STEP > 1024 || SLEW_STEP < 1 || SLEW_STEP > 1024) begin : step_range
    $error("TRACK_STEP or SLEW_STEP outside 1..1024");
  end

endmodule
