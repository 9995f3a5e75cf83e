// Self-checking testbench of sequencer: state order and slots, enables, gears, walks and their midpoints, turn hold, slew gear, rails, stuck, failures held, PRESET, forces, RESTART.
`timescale 1ps / 1ps

module sequencer_tb;

  localparam time PERIOD = 4000;
  localparam int  START = 12;          // start slot
  localparam int  SETTLE = 5;          // coarse settle
  localparam int  HOLD = 8;            // pump on, code held, before the first walk
  localparam int  LIMIT = 40;          // cycles at most in the 1/8-LSB walk
  localparam int  SEARCH = 7;          // band_start to band_done
  localparam int  WINDOW = 3;          // count_start to count_done
  localparam int  TRIAL = SETTLE + WINDOW + 1;
  // With BB turning every cycle each walk takes its three turns in three cycles. The DUT counts a turn
  // at once, so that these tests can run BB as they like; the turn hold has tests of its own below, on
  // a sequencer with the controller's defaults.
  localparam int  WALK = 3;
  localparam int  TURN_HOLD = 4, SLEW_AFTER = 512, SLEW_STEP = 40, SLEW_LAG = 22, TRACK_STEP = 1;
  localparam int  HELD_LIMIT = 100;    // 1/8-LSB walk limit of the sequencer with the turn hold

  logic        refclk = 1'b1, rst_n;
  logic        preset = 1'b0, restart = 1'b0, band_force = 1'b0, code_force = 1'b0;
  logic [2:0]  band_value = 3'd2;
  logic [8:0]  code_value = 9'd300;
  logic        band_done = 1'b0, band_fail = 1'b0, band_fail_low = 1'b0, band_high = 1'b0;
  logic [2:0]  band_found = 3'd4;
  logic        count_done = 1'b0, rail = 1'b0, bb = 1'b0, locked = 1'b0, stuck = 1'b0;
  logic        band_start, band_cancel, count_start, count_continuous;
  logic [2:0]  gear;
  logic [1:0]  fail_cause;
  logic        preset_load, search_start, search_given, search_high, search_decide, level_load, detect_enable;
  logic [8:0]  preset_code;
  logic [18:0] level_value, code;
  logic [2:0]  band;
  logic        bias_en, pump_en, cal_fail;
  logic [3:0]  state_code;

  sequencer #(
      .START_CYCLES        (START),
      .COARSE_SETTLE_CYCLES(SETTLE),
      .APPROACH_CYCLES     (HOLD),
      .GEAR_MEDIUM_LIMIT   (LIMIT),
      .TURN_HOLD_CYCLES    (1)
  ) dut (.*);

  integrator_stand_in #(.TRACK_STEP(TRACK_STEP), .SLEW_STEP(SLEW_STEP)) integral (.*);

  always #(PERIOD / 2) refclk = ~refclk;

  `include "tally.svh"

  // WALKERS WITH OTHER SKIP COUNTS
  // On the same inputs as the DUT, each with its own integrator stand-in. Their two counts differ, so
  // that each walk shows its own.
  sequencer_walker #(.START(START), .SETTLE(SETTLE), .HOLD(HOLD), .LIMIT(LIMIT), .APPROACH_SKIP(0), .MEDIUM_SKIP(2)) fewer (.*);
  sequencer_walker #(.START(START), .SETTLE(SETTLE), .HOLD(HOLD), .LIMIT(LIMIT), .APPROACH_SKIP(2), .MEDIUM_SKIP(0)) more (.*);

  // THE CONTROLLER'S TURN HOLD AND SLEW GEAR
  sequencer_walker #(.START(START), .SETTLE(SETTLE), .HOLD(HOLD), .LIMIT(HELD_LIMIT), .TURN_HOLD(TURN_HOLD),
                     .SLEW_AFTER(SLEW_AFTER), .SLEW_STEP(SLEW_STEP), .SLEW_LAG(SLEW_LAG), .TRACK_STEP(TRACK_STEP)) held (.*);

  // BAND SEARCH STAND-IN
  // Shows band 3 while searching, then the result with done; band_cancel or reset abandons it.
  logic [2:0] search_result = 3'd5;
  bit         search_fail = 1'b0, search_low = 1'b0, search_above = 1'b0, abandoned;

  initial forever begin
    @(negedge refclk);
    #1;
    if (band_start === 1'b1) begin
      band_found = 3'd3;
      abandoned = 1'b0;
      for (int n = 0; n < SEARCH && !abandoned; n++) begin
        @(negedge refclk);
        #1;
        abandoned = band_cancel === 1'b1 || rst_n !== 1'b1;
      end
      if (!abandoned) begin
        band_found = search_result;
        band_fail = search_fail;
        band_fail_low = search_low;
        band_high = search_above;
        band_done = 1'b1;
        @(negedge refclk);
        #1;
        band_done = 1'b0;
        band_high = 1'b0;
      end
    end
  end

  // COUNTER STAND-IN
  initial forever begin
    @(negedge refclk);
    #1;
    if (count_start === 1'b1 && count_continuous !== 1'b1) begin
      repeat (WINDOW) @(negedge refclk);
      #1;
      count_done = 1'b1;
      @(negedge refclk);
      #1;
      count_done = 1'b0;
    end
  end

  // BB
  // Turns every cycle unless a test drives it; written 2 ps after the falling edge, after tick.
  bit bb_auto = 1'b1;

  always @(negedge refclk) begin
    #2;
    if (bb_auto) bb = ~bb;
  end

  // Walking edges counted from the start of a driven walk.
  int walk_edge = 0;

  always @(negedge refclk) walk_edge++;

  task automatic drive_bb();
    bb_auto = 1'b0;
    bb = 1'b0;
  endtask

  // Runs of BB from the next falling edge: n > 0 is n edges of BB low (code up), n < 0 of BB high.
  // Icarus 13 crashes on an array argument to a task, so the runs are set first.
  int runs[$];

  task automatic walk();
    foreach (runs[k]) begin
      bb = runs[k] < 0;
      tick(runs[k] < 0 ? -runs[k] : runs[k]);
    end
  endtask

  // MONITOR
  // Samples between falling edges: run lengths of the states, pulse counts, level loads, and the fixed
  // relations of the enables and gears to the state. The gear holds for HOLD cycles after the coarse
  // search or the start slot of a PRESET, and nowhere else.
  string trace = "", levels = "", searches = "";
  int    run_state = -1, run_length = 0, samples = 0, last_state = -1, hold_left = 0;
  int    band_starts = 0, band_cancels = 0, count_starts = 0, decides = 0, search_starts = 0, loads = 0;
  int    wrong = 0;
  string first_wrong = "";

  function automatic logic [2:0] expected_gear();
    if (hold_left > 0) return 3'd3;
    case (state_code)
      4'd3:    return 3'd0;
      4'd4:    return 3'd1;
      4'd5:    return locked ? 3'd4 : 3'd2;
      4'd8:    return 3'd5;
      default: return 3'd3;
    endcase
  endfunction

  bit    tracking;
  string fault;

  always @(posedge refclk)
    if (rst_n === 1'b1) begin
      if (state_code == 4'd3 && last_state == 2 || state_code == 4'd4 && last_state == 0) hold_left = HOLD;
      if (state_code < 4'd3 || state_code > 4'd5) hold_left = 0;
      tracking = state_code >= 4'd3 && state_code <= 4'd5 || state_code == 4'd8;
      fault = gear === expected_gear() ? "" : $sformatf("gear %0d, not %0d", gear, expected_gear());
      if (pump_en !== tracking) fault = $sformatf("PUMP_EN %b", pump_en);
      if (bias_en !== (samples > 0)) fault = $sformatf("BIAS_EN %b", bias_en);
      if (detect_enable !== (state_code == 4'd5 || state_code == 4'd8)
          || count_continuous !== (state_code == 4'd5 || state_code == 4'd8))
        fault = "detection or continuous count outside tracking and slew";
      if (level_load === 1'b1 && state_code != 4'd4 && state_code != 4'd5) fault = "level load outside the finer gears";
      // The search's own band follows its start pulse; until then the chosen band stays on the lines.
      if (state_code == 4'd1 && band !== (band_start === 1'b1 ? dut.chosen_band : band_found))
        fault = "band not from the search, or not the chosen band in the search's first cycle";
      if (search_decide !== (state_code == 4'd2 && count_done === 1'b1 && count_starts > decides)) fault = "search_decide";
      if (cal_fail !== (state_code == 4'd6)) fault = $sformatf("CAL_FAIL %b", cal_fail);
      if (fault != "") begin
        if (wrong == 0) first_wrong = $sformatf("%s in state %0d at %0t", fault, state_code, $time);
        wrong++;
      end
      if (hold_left > 0) hold_left--;
      if (state_code == run_state) run_length++;
      else begin
        if (run_state >= 0) trace = {trace, $sformatf(" %0d:%0d", run_state, run_length)};
        run_state = state_code;
        run_length = 1;
      end
      last_state = state_code;
      samples++;
      band_starts += band_start;
      band_cancels += band_cancel;
      count_starts += count_start && !count_continuous;
      decides += search_decide;
      search_starts += search_start;
      loads += preset_load;
      if (level_load === 1'b1) levels = {levels, $sformatf(" %0d:%h", walk_edge, level_value)};
      if (search_start === 1'b1 && search_given) searches = {searches, $sformatf(" given %b", search_high)};
      if (search_start === 1'b1 && !search_given) searches = {searches, " three"};
    end

  // HELPERS
  task automatic reset_sequencer();
    @(negedge refclk);
    #1 rst_n = 1'b0;
    {restart, rail, bb, locked, stuck} = '0;
    bb_auto = 1'b1;
    tick(2);
    trace = "";
    levels = "";
    searches = "";
    run_state = -1;
    last_state = -1;
    {run_length, samples, band_starts, band_cancels, count_starts, decides, search_starts, loads, wrong, hold_left} = '0;
    rst_n = 1'b1;
  endtask

  function automatic string states();
    return {trace, $sformatf(" %0d:%0d", run_state, run_length)};
  endfunction

  task automatic expect_states(string expected);
    expect_true(states() == expected, $sformatf("states%s, expected%s", states(), expected));
  endtask

  task automatic expect_levels(string expected);
    expect_true(levels == expected, $sformatf("level loads%s, expected%s", levels, expected));
  endtask

  task automatic expect_relations();
    expect_true(wrong == 0, $sformatf("%0d samples wrong, first: %s", wrong, first_wrong));
  endtask

  task automatic run_to(logic [3:0] target, int limit = 1000);
    for (int n = 0; n < limit && state_code != target; n++) tick();
    expect_true(state_code == target, $sformatf("state %0d, never reached %0d", state_code, target));
  endtask

  // From the edge that enters a walk's state, through its hold slot, with BB low; walk_edge counts
  // the walking edges from here.
  task automatic through_hold();
    tick(HOLD);
    walk_edge = 0;
  endtask

  // A fresh sequence, from a preset or a cold start, up to a walk's state and through its hold slot, with
  // the held sequencer's turns cleared.
  task automatic walk_from_hold(bit from_preset, logic [3:0] walk_state);
    preset = from_preset;
    reset_sequencer();
    drive_bb();
    run_to(walk_state);
    through_hold();
    held.levels = "";
  endtask

  task automatic pulse_rail();
    rail = 1'b1;
    tick();
    rail = 1'b0;
  endtask

  task automatic pulse_locked();
    locked = 1'b1;
    tick();
    locked = 1'b0;
  endtask

  task automatic run_held_to(logic [3:0] target, int limit = 1000);
    for (int n = 0; n < limit && held.state_code != target; n++) tick();
    expect_true(held.state_code == target, $sformatf("held: state %0d, never reached %0d", held.state_code, target));
  endtask

  task automatic pulse_restart();
    restart = 1'b1;
    tick();
    restart = 1'b0;
  endtask

  initial run();

  task automatic run();
    int held_samples, held_count;
    logic [18:0] from;

    begin_test("reset: start slot, band and code from reset, everything off");
    rst_n = 1'b1;
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    expect_true(state_code == 4'd0 && gear == 3'd3 && band == 3'd4 && preset_code == 9'd256, "state, gear, band or code");
    expect_true(!bias_en && !pump_en && !cal_fail && fail_cause == 2'd0, "enables or status");
    expect_true(!band_start && !band_cancel && !count_start && !preset_load && !search_start && !level_load,
                "requests");
    expect_true(!search_given && !search_high && level_value == 19'(256 << 10), "coarse search or level outputs");
    tick(2);
    end_test();

    // NORMAL ORDER
    // A band search gives the top bit, so two trials; the code starts at 416 after a high band search.
    // The 1-LSB walk: up 6, down 4, up 3, down: turns at 422 (skipped), 418 and 421, midpoint 419.5
    // (68E00) at the 14th walking edge. The 1/8-LSB walk from there (L): down 6 edges, the first a
    // load, so 5 steps, up 9, down 4, up: turns at L - 640 (skipped), L + 512 and L, midpoint L + 256
    // (68F00) at the 34th edge.
    begin_test("order of states and their slots, two trials after a band search, midpoints of both walks");
    search_result = 3'd5;
    search_above = 1'b1;
    reset_sequencer();
    drive_bb();
    run_to(4'd3);
    expect_true(code == 19'(416 << 10), $sformatf("code %h after the coarse search", code));
    through_hold();
    runs = '{6, -4, 3, -7, 9, -4, 1};
    walk();
    tick(20);
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:20 5:20", START, SEARCH + 1, 2 * TRIAL, HOLD + 14));
    expect_levels(" 14:68e00 34:68f00");
    expect_true(searches == " given 1", $sformatf("coarse searches:%s", searches));
    expect_relations();
    expect_true(band_starts == 1 && search_starts == 1 && count_starts == 2 && decides == 2 && loads == 0,
                $sformatf("band_start %0d search_start %0d count_start %0d search_decide %0d preset_load %0d",
                          band_starts, search_starts, count_starts, decides, loads));
    expect_true(band == 3'd5, $sformatf("band %0d, not the search result", band));
    search_above = 1'b0;
    end_test();

    begin_test("the band search's low top bit to the coarse search; walks of three cycles with BB turning each cycle");
    reset_sequencer();
    run_to(4'd5);
    tick(20);
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:20", START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK));
    expect_true(searches == " given 0", $sformatf("coarse searches:%s", searches));
    expect_relations();
    end_test();

    begin_test("BIAS_EN high from the first falling edge of the start slot");
    reset_sequencer();
    #1;
    expect_true(bias_en === 1'b0, "BIAS_EN before the first edge");
    tick();
    expect_true(bias_en === 1'b1 && state_code == 4'd0, "BIAS_EN after the first edge");
    run_to(4'd1);
    tick();
    expect_true(band == 3'd3, "band during the search");
    end_test();

    // SKIP COUNTS
    // The walk after the coarse search (from 160): up 6, down 4, up 3, down 1, up: turns at 166, 162,
    // 165 and 164. Skipping none the midpoint is 164 (29000) at the 11th edge, skipping one 163.5 (28E00)
    // at the 14th, two 164.5 (29200) at the 15th. No 1/8-LSB walk takes its turns within the runs.
    begin_test("turns skipped in the 1-LSB walk: none, one or two");
    reset_sequencer();
    drive_bb();
    run_to(4'd3);
    through_hold();
    fewer.levels = "";
    more.levels = "";
    runs = '{6, -4, 3, -1, 20};
    walk();
    expect_levels(" 14:28e00");
    expect_true(fewer.levels == " 11:29000", $sformatf("none skipped:%s", fewer.levels));
    expect_true(more.levels == " 15:29200", $sformatf("two skipped:%s", more.levels));
    end_test();

    // From the preset code 300 (P = 4B000) in the 1/8-LSB walk: up 5, down 3, up 2, down 4, up: turns at
    // P + 640, P + 256, P + 512 and P. Skipping none the midpoint is P + 448 at the 9th edge, one P + 384
    // at the 11th, two P + 256 at the 15th.
    begin_test("turns skipped in the 1/8-LSB walk: none, one or two; the fraction kept");
    preset = 1'b1;
    reset_sequencer();
    drive_bb();
    run_to(4'd4);
    through_hold();
    fewer.levels = "";
    more.levels = "";
    runs = '{5, -3, 2, -4, 3};
    walk();
    expect_levels(" 11:4b180");
    expect_true(more.levels == " 9:4b1c0", $sformatf("none skipped:%s", more.levels));
    expect_true(fewer.levels == " 15:4b100", $sformatf("two skipped:%s", fewer.levels));
    // Then the 1/128-LSB gear from the midpoint: the load's edge, two steps down, three up.
    expect_true(state_code == 4'd5 && code == 19'h4b188, $sformatf("state %0d code %h", state_code, code));
    preset = 1'b0;
    end_test();

    // GEAR_MEDIUM_LIMIT
    // From the preset: LIMIT walking edges without the midpoint end the walk. With two turns (P + 80
    // and P + 256) their midpoint P + 448 loads; with fewer the code goes on from where it is.
    preset = 1'b1;
    for (int turns = 0; turns < 3; turns++) begin
      begin_test($sformatf("1/8-LSB walk with %0d turns: TRACK after %0d cycles", turns, LIMIT));
      reset_sequencer();
      drive_bb();
      run_to(4'd4);
      through_hold();
      if (turns == 0) runs = '{LIMIT};
      if (turns == 1) runs = '{5, -(LIMIT - 5)};
      if (turns == 2) runs = '{5, -3, LIMIT - 8};
      walk();
      tick();
      expect_states($sformatf(" 0:%0d 4:%0d 5:1", START, HOLD + LIMIT));
      if (turns == 2) expect_levels($sformatf(" %0d:4b1c0", LIMIT));
      else            expect_levels("");
      expect_relations();
      end_test();
    end

    // A turn on the walk's last edge that does not complete the midpoint: the walk ends one cycle
    // later, with the midpoint of the last two turns if there are two. The second case turns at P + 640
    // and, on the last edge, at P + 640 - 34 * 128: midpoint P - 1536 (4AA00).
    for (int turns = 1; turns < 3; turns++) begin
      begin_test($sformatf("1/8-LSB walk whose turn %0d falls on its last edge: TRACK one cycle later", turns));
      reset_sequencer();
      drive_bb();
      run_to(4'd4);
      through_hold();
      if (turns == 1) runs = '{LIMIT - 1, -100};
      if (turns == 2) runs = '{5, -(LIMIT - 6), 100};
      walk();
      expect_true(state_code == 4'd5, $sformatf("state %0d 100 cycles after the walk's limit", state_code));
      expect_true(trace.len() >= 10 && trace.substr(0, 9) == $sformatf(" 0:%0d 4:%0d", START, HOLD + LIMIT + 1),
                  $sformatf("states%s", states()));
      if (turns == 2) expect_levels($sformatf(" %0d:4aa00", LIMIT + 1));
      else            expect_levels("");
      expect_relations();
      end_test();
    end
    preset = 1'b0;

    // STUCK
    // In TRACK stuck sends the loop back to the 1-LSB walk at once, with no hold: up 4, down 3, up 2,
    // down from the code C at stuck: turns at C + 4, C + 1 and C + 3, midpoint C + 2, fraction kept.
    begin_test("stuck in TRACK: the 1-LSB walk again at once, then both walks");
    reset_sequencer();
    run_to(4'd5);
    tick(30);
    drive_bb();
    tick(5);
    from = code + 19'd8;  // one 1/128-LSB step up at the stuck edge
    stuck = 1'b1;
    walk_edge = 0;
    tick();
    stuck = 1'b0;
    expect_true(state_code == 4'd3 && gear == 2'd0 && !detect_enable && !count_continuous, "not walking at once");
    levels = "";
    runs = '{4, -3, 2, -1};
    walk();
    expect_true(state_code == 4'd4, $sformatf("state %0d after the walk", state_code));
    bb_auto = 1'b1;
    @(posedge refclk);
    #1;
    expect_levels($sformatf(" 11:%h", from + 19'd2048));
    run_to(4'd5);
    tick(3);
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:36 3:10 4:%0d 5:3",
                            START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK, WALK));
    expect_relations();
    end_test();

    begin_test("stuck outside TRACK does nothing");
    reset_sequencer();
    stuck = 1'b1;
    run_to(4'd4);
    tick(WALK - 2);
    stuck = 1'b0;
    run_to(4'd5);
    tick(10);
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:10", START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK));
    expect_relations();
    end_test();

    // FAILURES HELD
    for (int cause = 1; cause <= 2; cause++) begin
      begin_test($sformatf("band search failure, cause %0d: CAL_FAIL held until reset", cause));
      search_result = cause == 1 ? 3'd7 : 3'd0;
      search_fail = 1'b1;
      search_low = cause == 2;
      reset_sequencer();
      run_to(4'd6);
      search_fail = 1'b0;
      expect_true(cal_fail && fail_cause == 2'(cause) && band == search_result, $sformatf("cause %0d band %0d", fail_cause, band));
      // Stimulus that would move any other state.
      preset = 1'b1;
      for (int n = 0; n < 300; n++) begin
        rail = n % 7 == 0;
        count_done = n % 11 == 0;
        band_done = n % 13 == 0;
        stuck = n % 17 == 0;
        locked = n % 19 == 0;
        tick();
      end
      {preset, rail, count_done, band_done, stuck, locked} = '0;
      expect_states($sformatf(" 0:%0d 1:%0d 6:%0d", START, SEARCH + 1, run_length));
      expect_true(state_code == 4'd6 && cal_fail && fail_cause == 2'(cause) && band == search_result, "failure not held");
      expect_true(search_starts == 0 && count_starts == 0 && band_starts == 1, "search requests after the failure");
      expect_relations();
      rst_n = 1'b0;
      #1;
      expect_true(state_code == 4'd0 && !cal_fail && fail_cause == 2'd0 && band == 3'd4, "reset does not clear the failure");
      tick();
      end_test();
    end
    search_result = 3'd5;

    // RAILS
    // The first rail turns the pump off and starts the band search again, which loads code 256 itself, as
    // after the start slot; the second, with no
    // LOCK since, is CAL_FAIL cause 3. Each stage is railed in its first cycle, the approach in its hold.
    for (int stage = 3; stage <= 5; stage++) begin
      begin_test($sformatf("rail in state %0d: band search again, then CAL_FAIL cause 3 at the second, held", stage));
      reset_sequencer();
      run_to(4'(stage));
      rail = 1'b1;
      tick();
      rail = 1'b0;
      expect_true(state_code == 4'd1 && !cal_fail && !pump_en && band_start && !preset_load,
                  $sformatf("first rail: state %0d band_start %b preset_load %b", state_code, band_start, preset_load));
      run_to(4'(stage));
      rail = 1'b1;
      tick();
      rail = 1'b0;
      expect_true(state_code == 4'd6 && cal_fail && fail_cause == 2'd3 && !pump_en, $sformatf("state %0d cause %0d", state_code, fail_cause));
      held_samples = samples;
      for (int n = 0; n < 200; n++) begin
        rail = n % 5 == 0;
        tick();
      end
      rail = 1'b0;
      expect_true(state_code == 4'd6 && cal_fail && band == 3'd5 && samples - held_samples == 200, "failure not held");
      expect_true(band_starts == 2 && search_starts == 2 && loads == 0, $sformatf("band_start %0d search_start %0d preset_load %0d",
                                                                                 band_starts, search_starts, loads));
      if (stage == 3)
        expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:1 1:%0d 2:%0d 3:1 6:%0d", START, SEARCH + 1, 2 * TRIAL,
                                SEARCH + 1, 2 * TRIAL, run_length));
      if (stage == 5)
        expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:1 1:%0d 2:%0d 3:%0d 4:%0d 5:1 6:%0d",
                                START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK,
                                SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK, run_length));
      expect_relations();
      end_test();
    end

    begin_test("rail in the walk from a PRESET: band search again, then two coarse trials");
    preset = 1'b1;
    reset_sequencer();
    run_to(4'd4);
    tick(HOLD + 1);
    pulse_rail();
    expect_true(state_code == 4'd1 && band_start && !preset_load,
                $sformatf("state %0d band_start %b preset_load %b", state_code, band_start, preset_load));
    run_to(4'd3);
    expect_true(code == 19'(160 << 10) && searches == " given 0", $sformatf("code %h coarse searches%s", code, searches));
    expect_states($sformatf(" 0:%0d 4:%0d 1:%0d 2:%0d", START, HOLD + 2, SEARCH + 1, 2 * TRIAL));
    expect_relations();
    preset = 1'b0;
    end_test();

    begin_test("a LOCK between two rails lets the second search the band again; the third, with no LOCK, fails");
    reset_sequencer();
    run_to(4'd5);
    pulse_rail();
    run_to(4'd5);
    tick(20);
    pulse_locked();
    tick(20);
    pulse_rail();
    expect_true(state_code == 4'd1 && !cal_fail, $sformatf("state %0d after a rail that followed a LOCK", state_code));
    run_to(4'd5);
    tick(20);
    pulse_rail();
    expect_true(state_code == 4'd6 && cal_fail && fail_cause == 2'd3, $sformatf("state %0d cause %0d", state_code, fail_cause));
    expect_true(band_starts == 3, $sformatf("%0d band searches", band_starts));
    expect_relations();
    end_test();

    begin_test("RESTART clears the rail: the first rail after it searches the band again");
    reset_sequencer();
    run_to(4'd5);
    pulse_rail();
    run_to(4'd5);
    tick(5);
    pulse_restart();
    run_to(4'd5);
    pulse_rail();
    expect_true(state_code == 4'd1 && !cal_fail, $sformatf("state %0d at the first rail after RESTART", state_code));
    expect_relations();
    end_test();

    // PRESET AND FORCES
    begin_test("PRESET: no band or coarse search, the 1/8-LSB walk after the hold from the register band and code");
    preset = 1'b1;
    band_value = 3'd2;
    code_value = 9'd300;
    reset_sequencer();
    run_to(4'd4);
    expect_true(band == 3'd2 && preset_load && preset_code == 9'd300 && pump_en,
                $sformatf("band %0d load %b code %0d", band, preset_load, preset_code));
    run_to(4'd5);
    tick(5);
    expect_states($sformatf(" 0:%0d 4:%0d 5:5", START, HOLD + WALK));
    expect_true(band_starts == 0 && search_starts == 0 && count_starts == 0 && loads == 1,
                $sformatf("band_start %0d search_start %0d count_start %0d preset_load %0d", band_starts, search_starts, count_starts, loads));
    expect_relations();
    preset = 1'b0;
    end_test();

    begin_test("PRESET changed during the start slot counts, after it does not");
    reset_sequencer();
    tick(START - 2);
    preset = 1'b1;
    run_to(4'd4);
    expect_true(band_starts == 0 && band == 3'd2, "PRESET set late in the start slot ignored");
    preset = 1'b0;
    reset_sequencer();
    tick(START + 1);
    preset = 1'b1;
    run_to(4'd5);
    tick();
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:1", START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK));
    expect_true(band == 3'd5, "PRESET after the start slot took effect");
    preset = 1'b0;
    end_test();

    begin_test("band force: band search skipped, three coarse trials in the register band");
    band_force = 1'b1;
    band_value = 3'd6;
    reset_sequencer();
    run_to(4'd3);
    expect_true(code == 19'(288 << 10), $sformatf("code %h after the coarse search", code));
    tick();
    expect_states($sformatf(" 0:%0d 2:%0d 3:1", START, 3 * TRIAL));
    expect_true(band == 3'd6 && band_starts == 0 && search_starts == 1 && decides == 3, "band or requests");
    expect_true(searches == " three", $sformatf("coarse searches:%s", searches));
    expect_relations();
    band_force = 1'b0;
    end_test();

    begin_test("code force: open loop, pump off, held; it wins over PRESET and band force");
    band_value = 3'd2;
    for (int mode = 0; mode < 3; mode++) begin
      code_force = 1'b1;
      preset = mode == 1;
      band_force = mode == 2;
      reset_sequencer();
      run_to(4'd7);
      for (int n = 0; n < 100; n++) begin
        rail = n % 7 == 0;
        stuck = n % 11 == 0;
        tick();
      end
      {rail, stuck} = '0;
      expect_true(state_code == 4'd7 && !pump_en && !cal_fail && gear == 3'd3, $sformatf("mode %0d: state %0d", mode, state_code));
      expect_true(search_starts == 0 && count_starts == 0 && loads == 0, $sformatf("mode %0d: requests", mode));
      expect_true(band_starts == (mode == 0), $sformatf("mode %0d: %0d band searches", mode, band_starts));
      expect_true(band == (mode == 0 ? 3'd5 : 3'd2), $sformatf("mode %0d: band %0d", mode, band));
      expect_relations();
    end
    {code_force, preset, band_force} = '0;
    end_test();

    // RESTART
    begin_test("RESTART from tracking: start slot again, band and code from reset, whole sequence");
    reset_sequencer();
    run_to(4'd5);
    tick(10);
    pulse_restart();
    expect_true(state_code == 4'd0 && !pump_en && band == 3'd4 && preset_load && preset_code == 9'd256,
                $sformatf("state %0d band %0d load %b code %0d", state_code, band, preset_load, preset_code));
    expect_true(band_cancel === 1'b1, "no band_cancel");
    run_to(4'd5);
    tick();
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:11 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:1",
                            START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK,
                            START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK));
    expect_relations();
    end_test();

    begin_test("RESTART in the hold and in the 1-LSB walk: the walk starts again from the start slot");
    reset_sequencer();
    run_to(4'd3);
    tick(HOLD / 2);
    pulse_restart();
    run_to(4'd3);
    tick(HOLD + 1);
    pulse_restart();
    run_to(4'd5);
    tick();
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 0:%0d 1:%0d 2:%0d 3:%0d 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:1",
                            START, SEARCH + 1, 2 * TRIAL, HOLD / 2 + 1, START, SEARCH + 1, 2 * TRIAL, HOLD + 2,
                            START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK));
    expect_relations();
    end_test();

    begin_test("RESTART from CAL_FAIL clears it; RESTART during the band search cancels it");
    search_fail = 1'b1;
    reset_sequencer();
    run_to(4'd6);
    search_fail = 1'b0;
    tick(20);
    pulse_restart();
    expect_true(state_code == 4'd0 && !cal_fail && fail_cause == 2'd0 && band == 3'd4, "failure not cleared");
    run_to(4'd1);
    tick(2);
    pulse_restart();
    expect_true(state_code == 4'd0 && band_cancel === 1'b1, "search not cancelled");
    tick(SEARCH + 2);
    expect_true(state_code == 4'd0, "stale band_done acted on");
    run_to(4'd5);
    tick();
    expect_states($sformatf(" 0:%0d 1:%0d 6:21 0:%0d 1:3 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:1",
                            START, SEARCH + 1, START, START, SEARCH + 1, 2 * TRIAL, HOLD + WALK, WALK));
    expect_relations();
    end_test();

    begin_test("RESTART reads the mode again: PRESET set while tracking");
    reset_sequencer();
    run_to(4'd5);
    preset = 1'b1;
    pulse_restart();
    run_to(4'd4);
    // One load of the reset code with RESTART, then the register code.
    expect_true(band == 3'd2 && loads == 1 && preset_load && preset_code == 9'd300, $sformatf("band %0d loads %0d", band, loads));
    preset = 1'b0;
    end_test();

    // TURN HOLD
    // The sequencer with the controller's defaults counts a turn once BB has held its new value for four
    // cycles, at the code where that run began; flips of one or two cycles are not turns. From the preset
    // code 300 (P = 4B000) in the 1/8-LSB walk: up 5, down 1, up 4, down 6, up 2, down 5, up 6, down 2, up 8,
    // down 5. Held turns at P + 1024 (edge 14, skipped), P - 128 (edge 27) and P + 1408 (edge 43): midpoint
    // P + 640 (4B280). The DUT, which counts every flip, turns at edges 6 (skipped), 7 and 11: P + 768.
    begin_test("turn hold in the 1/8-LSB walk: flips of one and two cycles are not turns");
    walk_from_hold(1'b1, 4'd4);
    runs = '{5, -1, 4, -6, 2, -5, 6, -2, 8, -5};
    walk();
    expect_true(held.levels == " 43:4b280", $sformatf("held turns:%s", held.levels));
    expect_true(levels.len() >= 9 && levels.substr(0, 8) == " 11:4b300", $sformatf("every flip a turn:%s", levels));
    expect_true(held.state_code == 4'd5, $sformatf("state %0d after the held walk", held.state_code));
    preset = 1'b0;
    end_test();

    // The 1-LSB walk from 160 (C = 28000): up 6, down 2, up 5, down 4, up 1, down 3, up 7, down 1, up 2,
    // down 6. Held turns at C + 9 (edge 17, skipped), C + 3 (edge 25) and C + 11 (edge 35): midpoint C + 7
    // (29C00).
    begin_test("turn hold in the 1-LSB walk: the midpoint of the last two held turns");
    walk_from_hold(1'b0, 4'd3);
    runs = '{6, -2, 5, -4, 1, -3, 7, -1, 2, -6};
    walk();
    expect_true(held.levels == " 35:29c00", $sformatf("held turns:%s", held.levels));
    expect_true(held.state_code == 4'd4, $sformatf("state %0d after the held walk", held.state_code));
    end_test();

    // FINE STEP AFTER LOCK
    begin_test("tracking steps 1/128 LSB until LOCK, then TRACK_STEP");
    reset_sequencer();
    run_to(4'd5);
    drive_bb();
    tick();
    from = code;
    tick(5);
    expect_true(code == from + 19'd40 && gear == 3'd2, $sformatf("code %h, gear %0d: not 5 steps of 8 from %h", code, gear, from));
    locked = 1'b1;
    from = code;
    tick(5);
    expect_true(code == from + 19'(5 * TRACK_STEP) && gear == 3'd4, $sformatf("code %h, gear %0d: not 5 steps of %0d from %h",
                                                                             code, gear, TRACK_STEP, from));
    bb = 1'b1;
    from = code;
    tick(3);
    expect_true(code == from - 19'(3 * TRACK_STEP), $sformatf("code %h: not 3 steps down from %h", code, from));
    locked = 1'b0;
    from = code;
    tick(2);
    expect_true(code == from - 19'd16 && gear == 3'd2, $sformatf("code %h, gear %0d after LOCK fell", code, gear));
    expect_relations();
    end_test();

    // SLEW GEAR
    // From the end of a held walk with LOCK up: SLEW_AFTER equal bits in tracking enter the slew gear,
    // which steps SLEW_STEP a cycle; flips of one or two cycles do not leave it; the first held turn loads
    // the code where it began, less SLEW_STEP x SLEW_LAG (880), and tracking goes on at TRACK_STEP.
    begin_test("slew gear: entry after 512 equal bits, 40/1024 LSB a cycle, exit at the first held turn stepped back");
    preset = 1'b1;
    reset_sequencer();
    drive_bb();
    run_to(4'd4);
    through_hold();
    runs = '{5, -4, 5, -4};
    walk();
    expect_true(held.state_code == 4'd5, $sformatf("state %0d after the walk", held.state_code));
    locked = 1'b1;
    bb = 1'b0;
    held_count = 0;
    while (held.state_code == 4'd5 && held_count < 2000) begin
      tick();
      held_count++;
    end
    expect_true(held.state_code == 4'd8 && held_count == SLEW_AFTER,
                $sformatf("state %0d after %0d equal bits in tracking", held.state_code, held_count));
    expect_true(held.gear == 3'd5 && held.detect_enable && held.count_continuous && held.pump_en,
                $sformatf("slew: gear %0d, detection %b, continuous count %b", held.gear, held.detect_enable,
                          held.count_continuous));
    from = held.code;
    tick(100);
    expect_true(held.code == from + 19'(100 * SLEW_STEP), $sformatf("code %h after 100 slew steps from %h", held.code, from));
    // Flips of one and two cycles.
    runs = '{-1, 3, -2, 3};
    from = held.code;
    walk();
    expect_true(held.state_code == 4'd8 && held.code == from + 19'(3 * SLEW_STEP),
                $sformatf("state %0d, code %h after short flips from %h", held.state_code, held.code, from));
    // The first held turn.
    from = held.code;
    bb = 1'b1;
    tick(3);
    expect_true(held.state_code == 4'd8 && held.code == from - 19'(3 * SLEW_STEP), "slew left before the turn is held");
    tick();
    expect_true(held.state_code == 4'd5 && held.level_load && held.level_value == from - 19'(SLEW_STEP * SLEW_LAG),
                $sformatf("state %0d, load %b of %h at the held turn from %h", held.state_code, held.level_load,
                          held.level_value, from));
    tick();
    expect_true(held.code == from - 19'(SLEW_STEP * SLEW_LAG), $sformatf("code %h after the step back", held.code));
    tick();
    expect_true(held.code == from - 19'(SLEW_STEP * SLEW_LAG) - 19'(TRACK_STEP) && held.gear == 3'd4,
                $sformatf("code %h, gear %0d: tracking after the slew", held.code, held.gear));
    end_test();

    begin_test("slew gear downwards: a run of 511 equal bits stays in tracking, the exit steps back up");
    // Tracking from the last test, BB high for 3 cycles: 508 more, then one low.
    tick(SLEW_AFTER - 4);
    bb = 1'b0;
    tick();
    expect_true(held.state_code == 4'd5, $sformatf("state %0d after 511 equal bits", held.state_code));
    bb = 1'b1;
    held_count = 0;
    while (held.state_code == 4'd5 && held_count < 2000) begin
      tick();
      held_count++;
    end
    expect_true(held.state_code == 4'd8 && held_count == SLEW_AFTER,
                $sformatf("state %0d after %0d equal bits", held.state_code, held_count));
    from = held.code;
    tick(10);
    expect_true(held.code == from - 19'(10 * SLEW_STEP), $sformatf("code %h after 10 slew steps down from %h", held.code, from));
    from = held.code;
    bb = 1'b0;
    tick(4);
    expect_true(held.state_code == 4'd5 && held.level_value == from + 19'(SLEW_STEP * SLEW_LAG),
                $sformatf("state %0d, level %h at the held turn from %h", held.state_code, held.level_value, from));
    end_test();

    begin_test("slew gear: stuck walks at 1 LSB again, a rail searches the band");
    bb = 1'b1;
    tick(SLEW_AFTER + 2);
    expect_true(held.state_code == 4'd8, $sformatf("state %0d, not slewing", held.state_code));
    stuck = 1'b1;
    tick();
    stuck = 1'b0;
    expect_true(held.state_code == 4'd3 && held.gear == 3'd0, $sformatf("state %0d after stuck in the slew", held.state_code));
    runs = '{-5, 5, -5, 5};
    walk();
    run_held_to(4'd5);
    tick(SLEW_AFTER + 2);
    expect_true(held.state_code == 4'd8, $sformatf("state %0d, not slewing again", held.state_code));
    pulse_rail();
    expect_true(held.state_code == 4'd1 && !held.pump_en, $sformatf("state %0d after a rail in the slew", held.state_code));
    {locked, preset} = '0;
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule

// The integrator's code as the sequencer drives it: loads in the integrator's order, then a step of
// the gear against BB, saturating. The coarse search's decisions leave the first trial's code.
module integrator_stand_in #(
    parameter int TRACK_STEP = 1,
    parameter int SLEW_STEP  = 40
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        bb,
    input  logic [2:0]  gear,
    input  logic        preset_load,
    input  logic [8:0]  preset_code,
    input  logic        search_start,
    input  logic        search_given,
    input  logic        search_high,
    input  logic        level_load,
    input  logic [18:0] level_value,
    output logic [18:0] code
);

  int step, next;

  always_comb
    case (gear)
      3'd0:    step = 1024;
      3'd1:    step = 128;
      3'd2:    step = 8;
      3'd4:    step = TRACK_STEP;
      3'd5:    step = SLEW_STEP;
      default: step = 0;
    endcase

  always @(negedge refclk or negedge rst_n)
    if (!rst_n) code <= 19'(256 << 10);
    else if (preset_load) code <= {preset_code, 10'd0};
    else if (level_load) code <= level_value;
    else if (search_start) code <= !search_given ? 19'(288 << 10) : search_high ? 19'(416 << 10) : 19'(160 << 10);
    else begin
      next = bb ? int'(code) - step : int'(code) + step;
      code <= next < 0 ? 19'd0 : next > 19'h7FFFF ? 19'h7FFFF : 19'(next);
    end

endmodule

// A sequencer with its own skip counts, turn hold, slew gear and integrator stand-in, on the
// testbench's inputs; its level loads are logged with the testbench's walking edge.
module sequencer_walker #(
    parameter int START         = 12,
    parameter int SETTLE        = 5,
    parameter int HOLD          = 8,
    parameter int LIMIT         = 40,
    parameter int APPROACH_SKIP = 1,
    parameter int MEDIUM_SKIP   = 1,
    parameter int TURN_HOLD     = 1,
    parameter int SLEW_AFTER    = 512,
    parameter int SLEW_STEP     = 40,
    parameter int SLEW_LAG      = 22,
    parameter int TRACK_STEP    = 1
) (
    input logic       refclk,
    input logic       rst_n,
    input logic       preset,
    input logic       restart,
    input logic       band_force,
    input logic [2:0] band_value,
    input logic       code_force,
    input logic [8:0] code_value,
    input logic       band_done,
    input logic       band_fail,
    input logic       band_fail_low,
    input logic [2:0] band_found,
    input logic       band_high,
    input logic       count_done,
    input logic       rail,
    input logic       bb,
    input logic       locked,
    input logic       stuck
);

  logic        band_start, band_cancel, count_start, count_continuous;
  logic [2:0]  gear;
  logic [1:0]  fail_cause;
  logic        preset_load, search_start, search_given, search_high, search_decide, level_load, detect_enable;
  logic [8:0]  preset_code;
  logic [18:0] level_value, code;
  logic [2:0]  band;
  logic        bias_en, pump_en, cal_fail;
  logic [3:0]  state_code;

  sequencer #(
      .START_CYCLES        (START),
      .COARSE_SETTLE_CYCLES(SETTLE),
      .APPROACH_CYCLES     (HOLD),
      .APPROACH_SKIP       (APPROACH_SKIP),
      .MEDIUM_SKIP         (MEDIUM_SKIP),
      .GEAR_MEDIUM_LIMIT   (LIMIT),
      .TURN_HOLD_CYCLES    (TURN_HOLD),
      .SLEW_AFTER_BITS     (SLEW_AFTER),
      .SLEW_STEP           (SLEW_STEP),
      .SLEW_LAG_CYCLES     (SLEW_LAG)
  ) dut (.*);

  integrator_stand_in #(.TRACK_STEP(TRACK_STEP), .SLEW_STEP(SLEW_STEP)) integral (.*);

  string levels = "";

  always @(posedge refclk)
    if (level_load === 1'b1) levels = {levels, $sformatf(" %0d:%h", sequencer_tb.walk_edge, level_value)};

endmodule
