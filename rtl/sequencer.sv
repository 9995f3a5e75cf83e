// Start-up sequencer: bias start, band search, coarse DAC search, walks by BB, tracking and slew gears; holds on failure.
`timescale 1ps / 1ps

module sequencer #(
    parameter logic [2:0] RESET_BAND   = 3'd4,
    parameter logic [8:0] RESET_CODE   = 9'd256,
    parameter int START_CYCLES         = 80,   // bias, DAC and regulator start slot
    parameter int COARSE_SETTLE_CYCLES = 24,   // DAC and regulator settle before each coarse trial
    parameter int APPROACH_CYCLES      = 12,   // pump on, code held, before the first walk
    parameter int APPROACH_SKIP        = 1,    // turns of the 1-LSB walk before the two that set the midpoint
    parameter int LATE_TURN_CYCLES     = 64,   // a first turn of the 1-LSB walk this late is not skipped
    parameter int MEDIUM_SKIP          = 1,    // the same for the 1/8-LSB walk
    parameter int GEAR_MEDIUM_LIMIT    = 192,  // cycles at most in the 1/8-LSB walk
    parameter int TURN_HOLD_CYCLES     = 4,    // a turn counts once BB has held its new value this long
    parameter int SLEW_AFTER_BITS      = 512,  // equal BB bits in tracking before the slew gear
    parameter int SLEW_STEP            = 40,   // slew gear, 1/1024 LSB a cycle
    parameter int SLEW_LAG_CYCLES      = 22    // step back at the slew's turn, in cycles of slew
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
    input  logic       band_high,    // the target lies above code 256 in the band found
    // FREQUENCY COUNT
    output logic       count_start,
    output logic       count_continuous,
    input  logic       count_done,
    // INTEGRATOR
    output logic [2:0] gear,
    output logic       preset_load,
    output logic [8:0] preset_code,
    output logic       search_start,
    output logic       search_given, // the coarse search takes its top bit from the band search
    output logic       search_high,
    output logic       search_decide,
    output logic       level_load,
    output logic [18:0] level_value,
    input  logic [18:0] code,        // integer [18:10], fraction [9:0]
    input  logic       rail,
    input  logic       bb,
    // LOCK DETECTOR
    output logic       detect_enable,
    input  logic       locked,
    input  logic       stuck,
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
    APPROACH      = 4'd3,   // 1 LSB a cycle until two turns
    GEAR_MEDIUM   = 4'd4,   // 1/8 LSB a cycle until two turns
    TRACK         = 4'd5,   // 1/128 LSB a cycle until LOCK, then TRACK_STEP
    FAIL          = 4'd6,
    OPEN          = 4'd7,   // code forced: no tracking, pump off
    SLEW          = 4'd8    // SLEW_STEP until the first turn
  } state_t;

  localparam logic [1:0] FAIL_NONE = 2'd0, FAIL_HIGH = 2'd1, FAIL_LOW = 2'd2, FAIL_RAIL = 2'd3;
  localparam logic [2:0] GEAR_1 = 3'd0, GEAR_8 = 3'd1, GEAR_128 = 3'd2, GEAR_HOLD = 3'd3, GEAR_TRACK = 3'd4,
                         GEAR_SLEW = 3'd5;
  localparam logic [18:0] SLEW_BACK = 19'(SLEW_STEP * SLEW_LAG_CYCLES);

  state_t     state;
  logic [9:0] timer;
  logic [1:0] trial;
  logic       counting;       // coarse trial window open
  logic [1:0] last_trial;
  logic [2:0] chosen_band;
  logic       searched_again; // a rail has sent the loop back to the band search since the last lock

  // WALKS TO TWO TURNS
  // Each walk is the bang-bang integrator at its gear: the code turns where BB turns, one loop lag past
  // the target, and turns back one lag past it on the other side. The midpoint of those two turns is the
  // target whatever the lag (DAC filter, regulator and proportional crossover), so the next gear starts
  // there. Turns before the counted ones can carry the settling of a code jump or the phase capture.
  // A turn counts once BB has held its new value for TURN_HOLD_CYCLES; its code is the code where that
  // run began. With noise at the sampler a misread near the crossing would otherwise put two turns
  // together and end the walk off target.
  logic        walking;       // hold slot over
  logic        last_bb;
  logic        direction;     // BB of the last turn counted
  logic [3:0]  run_length;    // cycles of equal BB, held at TURN_HOLD_CYCLES
  logic [3:0]  run_now;
  logic [18:0] run_code;      // code where the present run of BB began
  logic [18:0] turn_code;
  logic [1:0]  turns, skip;
  logic [18:0] last_turn, before_turn;
  logic [19:0] turn_sum, pair_sum;
  logic        turn;

  assign run_now    = bb != last_bb ? 4'd1 : run_length + 4'(run_length != 4'(TURN_HOLD_CYCLES));
  assign turn_code  = bb != last_bb ? code : run_code;
  assign turn       = walking && bb != direction && run_now == 4'(TURN_HOLD_CYCLES);
  assign skip       = state == APPROACH ? 2'(APPROACH_SKIP) : 2'(MEDIUM_SKIP);
  assign turn_sum   = {1'b0, last_turn} + {1'b0, turn_code};
  assign pair_sum   = {1'b0, before_turn} + {1'b0, last_turn};
  assign state_code = state;

  // SLEW GEAR
  // Tracking steps TRACK_STEP after LOCK, too slow for the drift of supply and temperature. After
  // SLEW_AFTER_BITS equal bits the code slews at SLEW_STEP until the first turn, and then steps back by
  // the slew's rate times the lag, which it overshot by.
  logic [10:0] track_run;     // equal BB bits in tracking
  logic [19:0] slew_up, slew_down;

  assign slew_up   = {1'b0, turn_code} + {1'b0, SLEW_BACK};
  assign slew_down = {1'b0, turn_code} - {1'b0, SLEW_BACK};

  // INTEGRATOR AND COUNTER CONTROLS
  always_comb
    if (!walking)                 gear = GEAR_HOLD;
    else
      case (state)
        APPROACH:    gear = GEAR_1;
        GEAR_MEDIUM: gear = GEAR_8;
        TRACK:       gear = locked ? GEAR_TRACK : GEAR_128;
        SLEW:        gear = GEAR_SLEW;
        default:     gear = GEAR_HOLD;
      endcase

  assign search_decide    = state == COARSE_SEARCH && counting && count_done;
  // Lock detection and its slip windows run in tracking and through the slew gear.
  assign count_continuous = state == TRACK || state == SLEW;
  assign detect_enable    = state == TRACK || state == SLEW;
  assign band             = state == BAND_SEARCH && !band_start ? band_found : chosen_band;

  // STATE MACHINE
  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      state          <= START;
      timer          <= 10'(START_CYCLES - 1);
      trial          <= 2'd0;
      counting       <= 1'b0;
      chosen_band    <= RESET_BAND;
      searched_again <= 1'b0;
      bias_en        <= 1'b0;
      pump_en        <= 1'b0;
      cal_fail       <= 1'b0;
      fail_cause     <= FAIL_NONE;
      band_start     <= 1'b0;
      band_cancel    <= 1'b0;
      count_start    <= 1'b0;
      preset_load    <= 1'b0;
      preset_code    <= RESET_CODE;
      search_start   <= 1'b0;
      search_given   <= 1'b0;
      search_high    <= 1'b0;
      last_trial     <= 2'd2;
      level_load     <= 1'b0;
      level_value    <= {RESET_CODE, 10'd0};
      walking        <= 1'b0;
      last_bb        <= 1'b0;
      direction      <= 1'b0;
      run_length     <= 4'd0;
      run_code       <= {RESET_CODE, 10'd0};
      track_run      <= 11'd0;
      turns          <= 2'd0;
      last_turn      <= {RESET_CODE, 10'd0};
      before_turn    <= {RESET_CODE, 10'd0};
    end else begin
      band_start   <= 1'b0;
      band_cancel  <= 1'b0;
      preset_load  <= 1'b0;
      search_start <= 1'b0;
      count_start  <= 1'b0;
      level_load   <= 1'b0;
      bias_en      <= 1'b1;
      last_bb      <= bb;
      run_length   <= run_now;
      if (bb != last_bb) run_code <= code;
      // Outside the walks and the slew the direction follows BB, so a walk starts from the bit it meets.
      if (!walking || turn || !(state == APPROACH || state == GEAR_MEDIUM || state == SLEW)) direction <= bb;
      if (state != TRACK) track_run <= 11'd0;
      if (locked) searched_again <= 1'b0;

      if (restart) begin
        // RESTART FROM THE START SLOT
        state          <= START;
        timer          <= 10'(START_CYCLES - 1);
        counting       <= 1'b0;
        chosen_band    <= RESET_BAND;
        searched_again <= 1'b0;
        walking        <= 1'b0;
        pump_en        <= 1'b0;
        cal_fail       <= 1'b0;
        fail_cause     <= FAIL_NONE;
        band_cancel    <= 1'b1;
        preset_load    <= 1'b1;
        preset_code    <= RESET_CODE;
      end else
        case (state)
          START:
            if (timer != 10'd0) timer <= timer - 10'd1;
            else if (preset && !code_force) begin
              // A preset starts in the 1/8-LSB walk after the hold slot.
              chosen_band <= band_value;
              preset_load <= 1'b1;
              preset_code <= code_value;
              pump_en     <= 1'b1;
              walking     <= 1'b0;
              turns       <= 2'd0;
              timer       <= 10'(APPROACH_CYCLES - 1);
              state       <= GEAR_MEDIUM;
            end else if (preset || band_force) begin
              chosen_band  <= band_value;
              if (code_force) state <= OPEN;
              else            state <= COARSE_SEARCH;
              search_start <= !code_force;
              search_given <= 1'b0;
              last_trial   <= 2'd2;
              timer        <= 10'(COARSE_SETTLE_CYCLES - 1);
              trial        <= 2'd0;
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
                search_given <= 1'b1;
                search_high  <= band_high;
                last_trial   <= 2'd1;
                timer        <= 10'(COARSE_SETTLE_CYCLES - 1);
                trial        <= 2'd0;
              end
            end

          // TRIALS OF THE DAC'S TOP BITS, PUMP OFF
          // Two after a band search, which gives the top bit; three after a forced band.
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
              if (trial == last_trial) begin
                pump_en <= 1'b1;
                walking <= 1'b0;
                turns   <= 2'd0;
                timer   <= 10'(APPROACH_CYCLES - 1);
                state   <= APPROACH;
              end else
                timer <= 10'(COARSE_SETTLE_CYCLES - 1);
            end

          // WALKS, TRACKING AND SLEW
          APPROACH, GEAR_MEDIUM, TRACK, SLEW:
            if (rail) begin
              // A rail after a lock or a hop: search the band again, once, before failing.
              walking <= 1'b0;
              pump_en <= 1'b0;
              if (searched_again && !locked) begin
                cal_fail   <= 1'b1;
                fail_cause <= FAIL_RAIL;
                state      <= FAIL;
              end else begin
                // The band search loads code 256 itself, as after the start slot.
                searched_again <= 1'b1;
                band_start     <= 1'b1;
                state          <= BAND_SEARCH;
              end
            end else if (!walking) begin
              // HOLD SLOT
              if (timer != 10'd0) timer <= timer - 10'd1;
              else begin
                walking <= 1'b1;
                turns   <= 2'd0;
                timer   <= 10'd0;
              end
            end else
              case (state)
                APPROACH, GEAR_MEDIUM: begin
                  if (timer != 10'h3FF) timer <= timer + 10'd1;
                  if (turn) begin
                    last_turn   <= turn_code;
                    before_turn <= last_turn;
                    // After a long walk the hold's transients have died out, so its first turn counts.
                    if (state == APPROACH && turns == 2'd0 && timer >= 10'(LATE_TURN_CYCLES + TURN_HOLD_CYCLES - 1))
                      turns <= 2'(APPROACH_SKIP + 1);
                    else if (turns != 2'd3)
                      turns <= turns + 2'd1;
                    if (turns == 2'(skip + 1)) begin
                      level_load  <= 1'b1;
                      level_value <= turn_sum[19:1];
                      turns       <= 2'd0;
                      timer       <= 10'd0;
                      if (state == APPROACH) state <= GEAR_MEDIUM;
                      else                   state <= TRACK;
                    end
                  end else if (state == GEAR_MEDIUM && timer >= 10'(GEAR_MEDIUM_LIMIT - 1)) begin
                    // Too few turns, as after a walk clipped at a rail: the midpoint of the last two, if any.
                    // A turn on the last cycle moves the end to the next cycle without one.
                    level_load  <= turns >= 2'd2;
                    level_value <= pair_sum[19:1];
                    turns       <= 2'd0;
                    timer       <= 10'd0;
                    state       <= TRACK;
                  end
                end
                default: begin
                  count_start <= 1'b1;  // slip windows back to back
                  if (stuck) begin
                    // The bit has not turned for EQUAL_BITS cycles: walk again at 1 LSB a cycle.
                    turns <= 2'd0;
                    timer <= 10'd0;
                    state <= APPROACH;
                  end else if (state == TRACK) begin
                    if (bb != last_bb) track_run <= 11'd1;
                    else if (track_run >= 11'(SLEW_AFTER_BITS - 1)) state <= SLEW;
                    else track_run <= track_run + 11'd1;
                  end else if (turn) begin
                    // The slew's first turn: back by its rate times the lag, saturating.
                    level_load  <= 1'b1;
                    level_value <= bb ? (slew_down[19] ? 19'd0 : slew_down[18:0])
                                      : (slew_up[19] ? 19'h7FFFF : slew_up[18:0]);
                    state       <= TRACK;
                  end
                end
              endcase

          // FAIL and OPEN hold until reset or restart.
          default: ;
        endcase
    end

  // PARAMETER RANGES
  if (START_CYCLES < 1 || START_CYCLES > 1024 || COARSE_SETTLE_CYCLES < 1 || COARSE_SETTLE_CYCLES > 1024
      || APPROACH_CYCLES < 1 || APPROACH_CYCLES > 1024 || GEAR_MEDIUM_LIMIT < 1 || GEAR_MEDIUM_LIMIT > 1023) begin : slot_range
    $error("sequencer slots outside 1..1024 cycles");
  end
  if (APPROACH_SKIP < 0 || APPROACH_SKIP > 2 || MEDIUM_SKIP < 0 || MEDIUM_SKIP > 2 || LATE_TURN_CYCLES < 1
      || LATE_TURN_CYCLES + TURN_HOLD_CYCLES > 1024) begin : walk_range
    $error("turns skipped outside 0..2");
  end
  if (TURN_HOLD_CYCLES < 1 || TURN_HOLD_CYCLES > 15 || SLEW_AFTER_BITS < 2 || SLEW_AFTER_BITS > 2047
      || SLEW_STEP < 1 || SLEW_STEP > 1024 || SLEW_LAG_CYCLES < 0 || SLEW_STEP * SLEW_LAG_CYCLES > 65535) begin : slew_range
    $error("turn hold or slew parameters out of range");
  end

endmodule
