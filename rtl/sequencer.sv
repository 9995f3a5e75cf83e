// Start-up sequencer: bias start, band search, coarse DAC search, approach by BB, tracking gears; holds on failure.
`timescale 1ps / 1ps

module sequencer #(
    parameter logic [2:0] RESET_BAND   = 3'd4,
    parameter logic [8:0] RESET_CODE   = 9'd256,
    parameter int START_CYCLES         = 96,   // bias, DAC and regulator start slot
    parameter int COARSE_SETTLE_CYCLES = 24,   // DAC and regulator settle before each coarse trial
    parameter int APPROACH_CYCLES      = 32,   // settle slot after a step of 16 LSB and up, vote included
    parameter int SMALL_STEP_CYCLES    = 28,   // settle slot after a step of 8 LSB or less, vote included
    parameter int VOTE_CYCLES          = 4,    // BB bits voting at the end of each slot
    parameter int FIRST_STEP_LSB       = 32,   // first approach step after the coarse search
    parameter int PRESET_STEP_LSB      = 2,    // first approach step from a preset
    parameter int TRAIL_LIMIT          = 4,    // 1-LSB steps after the halving, until BB turns
    parameter int GEAR_MEDIUM_CYCLES   = 4     // 1/8 LSB a cycle, then 1/128 LSB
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
    output logic       jump,
    output logic       jump_down,
    output logic [5:0] jump_lsb,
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
    APPROACH      = 4'd3,   // 1 LSB and up, one step a settle slot
    GEAR_MEDIUM   = 4'd4,
    TRACK         = 4'd5,   // 1/128 LSB a cycle
    FAIL          = 4'd6,
    OPEN          = 4'd7    // code forced: no tracking, pump off
  } state_t;

  localparam logic [1:0] FAIL_NONE = 2'd0, FAIL_HIGH = 2'd1, FAIL_LOW = 2'd2, FAIL_RAIL = 2'd3;
  localparam logic [1:0] GEAR_8 = 2'd1, GEAR_128 = 2'd2, GEAR_HOLD = 2'd3;

  state_t     state;
  logic [9:0] timer;
  logic [1:0] trial;
  logic       counting;       // coarse trial window open
  logic [2:0] chosen_band;

  // APPROACH
  // A step waits a settle slot for the DAC filter and the regulator; the BB bits of the slot's last
  // VOTE_CYCLES decide the next one, a tie going to the last bit. The steps halve to 1 LSB, then
  // 1-LSB steps follow while the decision keeps the last step's direction, TRAIL_LIMIT at most.
  // A small step settles sooner (about ln(2 step) time constants), so its slot is shorter.
  logic [5:0] step_lsb;       // next step, 0 after the halving
  logic [4:0] votes;          // BB high in the vote
  logic [4:0] votes_now;
  logic [2:0] trail;
  logic       decide_down, last_down, voting;

  assign voting      = timer < 10'(VOTE_CYCLES);
  assign votes_now   = votes + 5'(bb);
  assign decide_down = 6'(votes_now) * 6'd2 > 6'(VOTE_CYCLES) || (6'(votes_now) * 6'd2 == 6'(VOTE_CYCLES) && bb);

  assign state_code = state;

  // INTEGRATOR AND COUNTER CONTROLS
  always_comb
    case (state)
      GEAR_MEDIUM: gear = GEAR_8;
      TRACK:       gear = GEAR_128;
      default:     gear = GEAR_HOLD;
    endcase

  assign search_decide    = state == COARSE_SEARCH && counting && count_done;
  // Lock detection and its slip windows run in the 1/128-LSB gear.
  assign count_continuous = state == TRACK;
  assign detect_enable    = state == TRACK;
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
      jump         <= 1'b0;
      jump_down    <= 1'b0;
      jump_lsb     <= 6'd0;
      step_lsb     <= 6'd0;
      votes        <= 5'd0;
      trail        <= 3'd0;
      last_down    <= 1'b0;
    end else begin
      band_start   <= 1'b0;
      jump         <= 1'b0;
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
              step_lsb    <= 6'(PRESET_STEP_LSB);
              trail       <= 3'd0;
              votes       <= 5'd0;
              timer       <= 10'(APPROACH_CYCLES - 1);
              state       <= APPROACH;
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

          // THREE TRIALS OF THE DAC'S TOP BITS, PUMP OFF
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
              if (trial == 2'd2) begin
                pump_en  <= 1'b1;
                step_lsb <= 6'(FIRST_STEP_LSB);
                trail    <= 3'd0;
                votes    <= 5'd0;
                timer    <= 10'(APPROACH_CYCLES - 1);
                state    <= APPROACH;
              end else
                timer <= 10'(COARSE_SETTLE_CYCLES - 1);
            end

          // APPROACH AND TRACKING GEARS
          APPROACH, GEAR_MEDIUM, TRACK:
            if (rail) begin
              pump_en    <= 1'b0;
              cal_fail   <= 1'b1;
              fail_cause <= FAIL_RAIL;
              state      <= FAIL;
            end else
              case (state)
                APPROACH:
                  if (timer != 10'd0) begin
                    timer <= timer - 10'd1;
                    if (voting) votes <= votes_now;
                  end else begin
                    votes <= 5'd0;
                    timer <= step_lsb > 6'd8 ? 10'(APPROACH_CYCLES - 1) : 10'(SMALL_STEP_CYCLES - 1);
                    if (step_lsb != 6'd0) begin
                      jump      <= 1'b1;
                      jump_down <= decide_down;
                      jump_lsb  <= step_lsb;
                      last_down <= decide_down;
                      step_lsb  <= step_lsb >> 1;
                    end else if (trail != 3'(TRAIL_LIMIT) && decide_down == last_down) begin
                      // Not yet past the target: one more LSB the same way.
                      jump      <= 1'b1;
                      jump_down <= decide_down;
                      jump_lsb  <= 6'd1;
                      trail     <= trail + 3'd1;
                    end else begin
                      timer <= 10'(GEAR_MEDIUM_CYCLES - 1);
                      state <= GEAR_MEDIUM;
                    end
                  end
                GEAR_MEDIUM:
                  if (timer != 10'd0) timer <= timer - 10'd1;
                  else                state <= TRACK;
                default: count_start <= 1'b1;  // slip windows back to back
              endcase

          // FAIL and OPEN hold until reset or restart.
          default: ;
        endcase
    end

  // PARAMETER RANGES
  if (START_CYCLES < 1 || START_CYCLES > 1024 || COARSE_SETTLE_CYCLES < 1 || COARSE_SETTLE_CYCLES > 1024
      || APPROACH_CYCLES < 1 || APPROACH_CYCLES > 1024 || SMALL_STEP_CYCLES < 1 || SMALL_STEP_CYCLES > 1024
      || GEAR_MEDIUM_CYCLES < 1 || GEAR_MEDIUM_CYCLES > 1024) begin : slot_range
    $error("sequencer slots outside 1..1024 cycles");
  end
  if (VOTE_CYCLES < 1 || VOTE_CYCLES > APPROACH_CYCLES || VOTE_CYCLES > SMALL_STEP_CYCLES || VOTE_CYCLES > 15 || FIRST_STEP_LSB < 1 || FIRST_STEP_LSB > 32
      || PRESET_STEP_LSB < 1 || PRESET_STEP_LSB > 32 || TRAIL_LIMIT < 0 || TRAIL_LIMIT > 7) begin : approach_range
    $error("approach parameters out of range");
  end

endmodule
