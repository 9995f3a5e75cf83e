// Self-checking testbench of sequencer: state order and slots, enables, gears, approach votes and steps, failures held, PRESET, forces, RESTART.
`timescale 1ps / 1ps

module sequencer_tb;

  localparam time PERIOD = 4000;
  localparam int  START = 12;          // start slot
  localparam int  SETTLE = 5;          // coarse settle
  localparam int  APPROACH = 8;        // settle slot after a step of 16 LSB and up
  localparam int  SMALL = 6;           // settle slot after a step of 8 LSB or less
  localparam int  VOTE = 4;
  localparam int  FIRST = 16;          // first step after the coarse search
  localparam int  PRESET_STEP = 2;
  localparam int  TRAIL = 2;
  localparam int  MEDIUM = 6;
  // With BB low throughout every decision is up: halving steps, TRAIL 1-LSB steps, and a last slot.
  localparam int  STEADY = 2 * APPROACH + (4 + TRAIL) * SMALL;
  localparam int  PRESET_STEADY = APPROACH + (2 + TRAIL) * SMALL;
  localparam int  SEARCH = 7;          // band_start to band_done
  localparam int  WINDOW = 3;          // count_start to count_done
  localparam int  TRIAL = SETTLE + WINDOW + 1;

  logic       refclk = 1'b1, rst_n;
  logic       preset = 1'b0, restart = 1'b0, band_force = 1'b0, code_force = 1'b0;
  logic [2:0] band_value = 3'd2;
  logic [8:0] code_value = 9'd300;
  logic       band_done = 1'b0, band_fail = 1'b0, band_fail_low = 1'b0;
  logic [2:0] band_found = 3'd4;
  logic       count_done = 1'b0, rail = 1'b0, bb = 1'b0;
  logic       band_start, band_cancel, count_start, count_continuous;
  logic [1:0] gear, fail_cause;
  logic       preset_load, search_start, search_decide, detect_enable, jump, jump_down;
  logic [5:0] jump_lsb;
  logic [8:0] preset_code;
  logic [2:0] band;
  logic       bias_en, pump_en, cal_fail;
  logic [3:0] state_code;

  sequencer #(
      .START_CYCLES        (START),
      .COARSE_SETTLE_CYCLES(SETTLE),
      .APPROACH_CYCLES     (APPROACH),
      .SMALL_STEP_CYCLES   (SMALL),
      .VOTE_CYCLES         (VOTE),
      .FIRST_STEP_LSB      (FIRST),
      .PRESET_STEP_LSB     (PRESET_STEP),
      .TRAIL_LIMIT         (TRAIL),
      .GEAR_MEDIUM_CYCLES  (MEDIUM)
  ) dut (.*);

  always #(PERIOD / 2) refclk = ~refclk;

  `include "tally.svh"

  // BAND SEARCH STAND-IN
  // Shows band 3 while searching, then the result with done; band_cancel or reset abandons it.
  logic [2:0] search_result = 3'd5;
  bit         search_fail = 1'b0, search_low = 1'b0, abandoned;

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
        band_done = 1'b1;
        @(negedge refclk);
        #1;
        band_done = 1'b0;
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

  // MONITOR
  // Samples between falling edges: run lengths of the states, pulse counts, and the fixed relations
  // of the enables and gears to the state.
  string trace = "", jumps = "";
  int    run_state = -1, run_length = 0, samples = 0;
  int    band_starts = 0, band_cancels = 0, count_starts = 0, decides = 0, search_starts = 0, loads = 0;
  int    wrong = 0;
  string first_wrong = "";

  function automatic string expected_gear_fault();
    case (state_code)
      4'd4:    return gear == 2'd1 ? "" : "gear not 1/8 LSB";
      4'd5:    return gear == 2'd2 ? "" : "gear not 1/128 LSB";
      default: return gear == 2'd3 ? "" : "gear not hold";
    endcase
  endfunction

  bit    tracking;
  string fault;

  always @(posedge refclk)
    if (rst_n === 1'b1) begin
      tracking = state_code >= 4'd3 && state_code <= 4'd5;
      fault = expected_gear_fault();
      if (pump_en !== tracking) fault = $sformatf("PUMP_EN %b", pump_en);
      if (bias_en !== (samples > 0)) fault = $sformatf("BIAS_EN %b", bias_en);
      if (detect_enable !== (state_code == 4'd5) || count_continuous !== (state_code == 4'd5))
        fault = "detection or continuous count outside the 1/128 gear";
      if (jump === 1'b1 && state_code != 4'd3) fault = "approach step outside the approach";
      if (state_code == 4'd1 && band !== band_found) fault = "band not from the search";
      if (search_decide !== (state_code == 4'd2 && count_done === 1'b1 && count_starts > decides)) fault = "search_decide";
      if (cal_fail !== (state_code == 4'd6)) fault = $sformatf("CAL_FAIL %b", cal_fail);
      if (fault != "") begin
        if (wrong == 0) first_wrong = $sformatf("%s in state %0d at %0t", fault, state_code, $time);
        wrong++;
      end
      if (state_code == run_state) run_length++;
      else begin
        if (run_state >= 0) trace = {trace, $sformatf(" %0d:%0d", run_state, run_length)};
        run_state = state_code;
        run_length = 1;
      end
      samples++;
      band_starts += band_start;
      band_cancels += band_cancel;
      count_starts += count_start && !count_continuous;
      decides += search_decide;
      search_starts += search_start;
      loads += preset_load;
      if (jump === 1'b1) jumps = {jumps, $sformatf(" %s%0d", jump_down ? "-" : "+", jump_lsb)};
    end

  // HELPERS
  task automatic reset_sequencer();
    @(negedge refclk);
    #1 rst_n = 1'b0;
    restart = 1'b0;
    rail = 1'b0;
    bb = 1'b0;
    tick(2);
    trace = "";
    jumps = "";
    run_state = -1;
    {run_length, samples, band_starts, band_cancels, count_starts, decides, search_starts, loads, wrong} = '0;
    rst_n = 1'b1;
  endtask

  function automatic string states();
    return {trace, $sformatf(" %0d:%0d", run_state, run_length)};
  endfunction

  task automatic expect_states(string expected);
    expect_true(states() == expected, $sformatf("states%s, expected%s", states(), expected));
  endtask

  task automatic expect_relations();
    expect_true(wrong == 0, $sformatf("%0d samples wrong, first: %s", wrong, first_wrong));
  endtask

  task automatic run_to(logic [3:0] target, int limit = 1000);
    for (int n = 0; n < limit && state_code != target; n++) tick();
    expect_true(state_code == target, $sformatf("state %0d, never reached %0d", state_code, target));
  endtask

  // Holds BB at each slot's decision for a whole settle slot, from the approach's first edge; a slot
  // ends with a step or with the approach.
  task automatic decide_slots(string decisions);
    for (int k = 0; k < decisions.len(); k++) begin
      bb = decisions[k] == "d";
      tick();
      while (state_code == 4'd3 && jump !== 1'b1) tick();
    end
  endtask

  task automatic expect_jumps(string expected);
    expect_true(jumps == expected, $sformatf("steps%s, expected%s", jumps, expected));
  endtask

  task automatic pulse_restart();
    restart = 1'b1;
    tick();
    restart = 1'b0;
  endtask

  logic [VOTE - 1:0] slot_bits[3] = '{4'b1100, 4'b1001, 4'b0111};

  initial run();

  task automatic run();
    int held;

    begin_test("reset: start slot, band and code from reset, everything off");
    rst_n = 1'b1;
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    expect_true(state_code == 4'd0 && gear == 2'd3 && band == 3'd4 && preset_code == 9'd256, "state, gear, band or code");
    expect_true(!bias_en && !pump_en && !cal_fail && fail_cause == 2'd0, "enables or status");
    expect_true(!band_start && !band_cancel && !count_start && !preset_load && !search_start, "requests");
    tick(2);
    end_test();

    // NORMAL ORDER
    begin_test("order of states and their slots, pump off until the coarse search ends");
    search_result = 3'd5;
    reset_sequencer();
    run_to(4'd5);
    tick(20);
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:20", START, SEARCH + 1, 3 * TRIAL, STEADY, MEDIUM));
    expect_jumps(" +16 +8 +4 +2 +1 +1 +1");
    expect_relations();
    expect_true(band_starts == 1 && search_starts == 1 && count_starts == 3 && decides == 3 && loads == 0,
                $sformatf("band_start %0d search_start %0d count_start %0d search_decide %0d preset_load %0d",
                          band_starts, search_starts, count_starts, decides, loads));
    expect_true(band == 3'd5, $sformatf("band %0d, not the search result", band));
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

    // APPROACH
    // Each slot's decision is the majority of BB over its last VOTE edges; the steps halve from
    // FIRST, then 1-LSB steps go on while the decision keeps the last step's direction.
    begin_test("approach: halving steps follow the slot decisions, end when BB turns");
    reset_sequencer();
    run_to(4'd3);
    decide_slots("dududu");
    tick();
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:1", START, SEARCH + 1, 3 * TRIAL, 2 * APPROACH + 4 * SMALL));
    expect_jumps(" -16 +8 -4 +2 -1");
    expect_relations();
    end_test();

    begin_test("approach: 1-LSB steps after the halving until the decision turns");
    reset_sequencer();
    run_to(4'd3);
    decide_slots("uuuuuud");
    tick();
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:1", START, SEARCH + 1, 3 * TRIAL, 2 * APPROACH + 5 * SMALL));
    expect_jumps(" +16 +8 +4 +2 +1 +1");
    end_test();

    begin_test("approach: only the last VOTE bits count, a tie goes to the last bit");
    reset_sequencer();
    run_to(4'd3);
    // Slot 1: high until the vote, then low: up. Slot 2: 1 1 0 0 in the vote, a tie, last low: up.
    // Slot 3: 1 0 0 1, a tie, last high: down. Slot 4: 0 1 1 1, three of four high: down.
    bb = 1'b1;
    tick(APPROACH - VOTE);
    bb = 1'b0;
    tick(VOTE);
    // The slot after the 16-LSB step is a long one, the later ones short.
    foreach (slot_bits[k]) begin
      bb = 1'b0;
      tick((k == 0 ? APPROACH : SMALL) - VOTE);
      for (int n = 0; n < VOTE; n++) begin
        bb = slot_bits[k][VOTE - 1 - n];
        tick();
      end
    end
    tick();
    expect_jumps(" +16 +8 -4 -2");
    expect_true(state_code == 4'd3, $sformatf("state %0d after four slots", state_code));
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
        bb = n % 3 == 0;
        rail = n % 7 == 0;
        count_done = n % 11 == 0;
        band_done = n % 13 == 0;
        tick();
      end
      {preset, rail, count_done, band_done} = '0;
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

    for (int stage = 3; stage <= 5; stage++) begin
      begin_test($sformatf("rail in state %0d: CAL_FAIL cause 3, pump off, held", stage));
      reset_sequencer();
      run_to(4'(stage));
      rail = 1'b1;
      tick();
      rail = 1'b0;
      expect_true(state_code == 4'd6 && cal_fail && fail_cause == 2'd3 && !pump_en, $sformatf("state %0d cause %0d", state_code, fail_cause));
      held = samples;
      for (int n = 0; n < 200; n++) begin
        bb = n % 2;
        tick();
      end
      expect_true(state_code == 4'd6 && cal_fail && band == 3'd5 && samples - held == 200, "failure not held");
      expect_relations();
      end_test();
    end

    // PRESET AND FORCES
    begin_test("PRESET: no band or coarse search, tracking from the register band and code");
    preset = 1'b1;
    band_value = 3'd2;
    code_value = 9'd300;
    reset_sequencer();
    run_to(4'd3);
    expect_true(band == 3'd2 && preset_code == 9'd300 && pump_en, $sformatf("band %0d code %0d", band, preset_code));
    run_to(4'd5);
    tick(5);
    expect_states($sformatf(" 0:%0d 3:%0d 4:%0d 5:5", START, PRESET_STEADY, MEDIUM));
    expect_jumps(" +2 +1 +1 +1");
    expect_true(band_starts == 0 && search_starts == 0 && count_starts == 0 && loads == 1,
                $sformatf("band_start %0d search_start %0d count_start %0d preset_load %0d", band_starts, search_starts, count_starts, loads));
    expect_relations();
    preset = 1'b0;
    end_test();

    begin_test("PRESET changed during the start slot counts, after it does not");
    reset_sequencer();
    tick(START - 2);
    preset = 1'b1;
    run_to(4'd3);
    expect_true(band_starts == 0 && band == 3'd2, "PRESET set late in the start slot ignored");
    preset = 1'b0;
    reset_sequencer();
    tick(START + 1);
    preset = 1'b1;
    run_to(4'd5);
    tick();
    expect_states($sformatf(" 0:%0d 1:%0d 2:%0d 3:%0d 4:%0d 5:1", START, SEARCH + 1, 3 * TRIAL, STEADY, MEDIUM));
    expect_true(band == 3'd5, "PRESET after the start slot took effect");
    preset = 1'b0;
    end_test();

    begin_test("band force: band search skipped, coarse search in the register band");
    band_force = 1'b1;
    band_value = 3'd6;
    reset_sequencer();
    run_to(4'd3);
    tick();
    expect_states($sformatf(" 0:%0d 2:%0d 3:1", START, 3 * TRIAL));
    expect_true(band == 3'd6 && band_starts == 0 && search_starts == 1 && decides == 3, "band or requests");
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
      tick(100);
      expect_true(state_code == 4'd7 && !pump_en && !cal_fail && gear == 2'd3, $sformatf("mode %0d: state %0d", mode, state_code));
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
                            START, SEARCH + 1, 3 * TRIAL, STEADY, MEDIUM,
                            START, SEARCH + 1, 3 * TRIAL, STEADY, MEDIUM));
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
                            START, SEARCH + 1, START, START, SEARCH + 1, 3 * TRIAL, STEADY, MEDIUM));
    expect_relations();
    end_test();

    begin_test("RESTART reads the mode again: PRESET set while tracking");
    reset_sequencer();
    run_to(4'd5);
    preset = 1'b1;
    pulse_restart();
    run_to(4'd3);
    // One load of the reset code with RESTART, then the register code.
    expect_true(band == 3'd2 && loads == 1 && preset_load && preset_code == 9'd300, $sformatf("band %0d loads %0d", band, loads));
    preset = 1'b0;
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule
