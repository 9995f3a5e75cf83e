// Start-up sequencer: bias start, band search, coarse DAC search, tracking gears, lock; holds on failure.
`timescale 1ps / 1ps

module sequencer #(
    parameter logic [2:0] RESET_BAND   = 3'd4,
    parameter logic [8:0] RESET_CODE   = 9'd256,
    parameter int START_CYCLES         = 144,  // bias, DAC and regulator start slot
    parameter int COARSE_SETTLE_CYCLES = 32,   // regulator settle before each coarse trial
    parameter int GEAR_COARSE_CYCLES   = 16,   // 1 LSB a cycle, at least
    parameter int GEAR_COARSE_LIMIT    = 64,   // 1 LSB a cycle, at most
    parameter int GEAR_MEDIUM_CYCLES   = 32    // 1/8 LSB a cycle, then 1/128 LSB
) (
    input  logic       refclk,
    input  logic       rst_n,
    // REGISTERS
    input  logic       preset,
    input  logic       restart,
    input  logic       band_force,
    input  logic [2:0] band_value,
    input  logic       code_force,
    input  logic [8:0] code_value,
    // BAND SEARCH
    output logic       band_start,
    output logic       band_cancel,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic       band_fail_low,
    input  logic [2:0] band_found,
    // FREQUENCY COUNT
    output logic       count_start,
    output logic       count_continuous,
    input  logic       count_done,
    // INTEGRATOR
    output logic [1:0] gear,
    output logic       preset_load,
    output logic [8:0] preset_code,
    output logic       search_start,
    output logic       search_decide,
    input  logic       rail,
    input  logic       bb,
    // LOCK DETECTOR
    output logic       detect_enable,
    // CONTROL OUTPUTS
    output logic [2:0] band,
    output logic       bias_en,
    output logic       pump_en,
    output logic       cal_fail,
    output logic [1:0] fail_cause,
    output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    START         = 4'd0,
    BAND_SEARCH   = 4'd1,
    COARSE_SEARCH = 4'd2,
    GEAR_COARSE   = 4'd3,
    GEAR_MEDIUM   = 4'd4,
    TRACK         = 4'd5,   // 1/128 LSB a cycle
    FAIL          = 4'd6,
    OPEN          = 4'd7    // code forced: no tracking, pump off
  } state_t;

  localparam logic [1:0] FAIL_NONE = 2'd0, FAIL_HIGH = 2'd1, FAIL_LOW = 2'd2, FAIL_RAIL = 2'd3;
  localparam logic [1:0] GEAR_1 = 2'd0, GEAR_8 = 2'd1, GEAR_128 = 2'd2, GEAR_HOLD = 2'd3;

  state_t     state;
  logic [9:0] timer;
  logic [1:0] trial;
  logic       counting;       // coarse trial window open
  logic [2:0] chosen_band;
  logic       tracking;
  logic       last_bb, turned;
  logic [9:0] gear_age;

  // BB changed sign after the coarse gear's minimum.
  assign turned = gear_age >= 10'(GEAR_COARSE_CYCLES) && bb != last_bb;

  assign state_code = state;
  assign tracking   = state == GEAR_COARSE || state == GEAR_MEDIUM || state == TRACK;

  // INTEGRATOR AND COUNTER CONTROLS
  always_comb
    case (state)
      GEAR_COARSE: gear = GEAR_1;
      GEAR_MEDIUM: gear = GEAR_8;
      TRACK:       gear = GEAR_128;
      default:     gear = GEAR_HOLD;
    endcase

  assign search_decide    = state == COARSE_SEARCH && counting && count_done;
  // Lock detection and its slip windows run from the medium gear on, overlapping the last gears.
  assign count_continuous = state == GEAR_MEDIUM || state == TRACK;
  assign detect_enable    = state == GEAR_MEDIUM || state == TRACK;
  assign band             = state == BAND_SEARCH ? band_found : chosen_band;

  // STATE MACHINE
  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      state        <= START;
      timer        <= 10'(START_CYCLES - 1);
      trial        <= 2'd0;
      counting     <= 1'b0;
      chosen_band  <= RESET_BAND;
      bias_en      <= 1'b0;
      pump_en      <= 1'b0;
      cal_fail     <= 1'b0;
      fail_cause   <= FAIL_NONE;
      band_start   <= 1'b0;
      band_cancel  <= 1'b0;
      count_start  <= 1'b0;
      preset_load  <= 1'b0;
      preset_code  <= RESET_CODE;
      search_start <= 1'b0;
      last_bb      <= 1'b0;
      gear_age     <= 10'd0;
    end else begin
      last_bb <= bb;
      band_start   <= 1'b0;
      band_cancel  <= 1'b0;
      preset_load  <= 1'b0;
      search_start <= 1'b0;
      count_start  <= 1'b0;
      bias_en      <= 1'b1;

      if (restart) begin
        // RESTART FROM THE START SLOT
        state       <= START;
        timer       <= 10'(START_CYCLES - 1);
        counting    <= 1'b0;
        chosen_band <= RESET_BAND;
        pump_en     <= 1'b0;
        cal_fail    <= 1'b0;
        fail_cause  <= FAIL_NONE;
        band_cancel <= 1'b1;
        preset_load <= 1'b1;
        preset_code <= RESET_CODE;
      end else
        case (state)
          START:
            if (timer != 10'd0) timer <= timer - 10'd1;
            else if (preset && !code_force) begin
              chosen_band <= band_value;
              preset_load <= 1'b1;
              preset_code <= code_value;
              pump_en     <= 1'b1;
              gear_age    <= 10'd0;
              state       <= GEAR_COARSE;
            end else if (preset || band_force) begin
              chosen_band  <= band_value;
              if (code_force) state <= OPEN;
              else            state <= COARSE_SEARCH;
              search_start <= !code_force;
              timer        <= 10'(COARSE_SETTLE_CYCLES - 1);
              trial       <= 2'd0;
            end else begin
              band_start <= 1'b1;
              state      <= BAND_SEARCH;
            end

          BAND_SEARCH:
            if (band_done) begin
              chosen_band <= band_found;
              if (band_fail) begin
                cal_fail   <= 1'b1;
                fail_cause <= band_fail_low ? FAIL_LOW : FAIL_HIGH;
                state      <= FAIL;
              end else begin
                if (code_force) state <= OPEN;
              else            state <= COARSE_SEARCH;
                search_start <= !code_force;
                timer        <= 10'(COARSE_SETTLE_CYCLES - 1);
                trial        <= 2'd0;
              end
            end

          // FOUR TRIALS OF THE DAC'S TOP BITS, PUMP OFF
          COARSE_SEARCH:
            if (!counting) begin
              if (timer != 10'd0) timer <= timer - 10'd1;
              else begin
                count_start <= 1'b1;
                counting    <= 1'b1;
              end
            end else if (count_done) begin
              counting <= 1'b0;
              trial    <= trial + 2'd1;
              if (trial == 2'd3) begin
                pump_en  <= 1'b1;
                gear_age <= 10'd0;
                state    <= GEAR_COARSE;
              end else
                timer <= 10'(COARSE_SETTLE_CYCLES - 1);
            end

          // TRACKING GEARS
          // The coarse gear holds its minimum while the proportional path settles the phase, then
          // ends on the first BB sign change, which marks the code passing the target.
          GEAR_COARSE, GEAR_MEDIUM, TRACK:
            if (rail) begin
              pump_en    <= 1'b0;
              cal_fail   <= 1'b1;
              fail_cause <= FAIL_RAIL;
              state      <= FAIL;
            end else
              case (state)
                GEAR_COARSE: begin
                  gear_age <= gear_age + 10'd1;
                  if (turned || gear_age == 10'(GEAR_COARSE_LIMIT - 1)) begin
                    timer  <= 10'(GEAR_MEDIUM_CYCLES - 1);
                    state  <= GEAR_MEDIUM;
                  end
                end
                GEAR_MEDIUM: begin
                  count_start <= 1'b1;  // slip windows back to back
                  if (timer != 10'd0) timer <= timer - 10'd1;
                  else                state <= TRACK;
                end
                default: count_start <= 1'b1;
              endcase

          // FAIL and OPEN hold until reset or restart.
          default: ;
        endcase
    end

  // PARAMETER RANGES
  if (START_CYCLES < 1 || START_CYCLES > 1024 || COARSE_SETTLE_CYCLES < 1 || COARSE_SETTLE_CYCLES > 1024
      || GEAR_COARSE_CYCLES < 1 || GEAR_COARSE_LIMIT < GEAR_COARSE_CYCLES || GEAR_COARSE_LIMIT > 1024 || GEAR_MEDIUM_CYCLES < 1 || GEAR_MEDIUM_CYCLES > 1024) begin : slot_range
    $error("sequencer slots outside 1..1024 cycles");
  end

endmodule
