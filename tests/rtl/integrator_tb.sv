// Self-checking testbench of the integrator: gears, level loads, rails, dither, decoder and coarse searches.
`timescale 1ps / 1ps

module integrator_tb;

  localparam time PERIOD = 4000;  // 250 MHz reference
  localparam logic [2:0] GEAR_COARSE = 3'd0, GEAR_MEDIUM = 3'd1, GEAR_ACQUIRE = 3'd2, GEAR_HOLD = 3'd3,
                         GEAR_TRACK = 3'd4, GEAR_SLEW = 3'd5;
  localparam int         TRACK = 1, SLEW = 40;  // the integrator's TRACK_STEP and SLEW_STEP

  logic        refclk = 1'b1;
  logic        rst_n;        // unknown until the test drives it
  logic        bb;
  logic [2:0]  gear;
  logic        preset_load;
  logic [8:0]  preset_code;
  logic        search_start = 1'b0, search_decide = 1'b0;
  logic        search_given = 1'b0, search_high = 1'b0;
  logic        level_load = 1'b0;
  logic [18:0] level_value = 19'd0;
  logic [9:0]  count = 10'd0;
  logic [18:0] code;
  logic [8:0]  dac_code;
  logic [30:0] therm;
  logic [3:0]  bin;
  logic        rail;

  integrator #(.TRACK_STEP(TRACK), .SLEW_STEP(SLEW)) dut (.*);

  always #(PERIOD / 2) refclk = ~refclk;

  `include "tally.svh"

  // STIMULUS HELPERS
  // Outputs are read 1 ps after the falling edge that updates them (tick).

  task automatic preset(int value);
    preset_load = 1'b1;
    preset_code = 9'(value);
    tick();
    preset_load = 1'b0;
  endtask

  // Steps in 1/1024 LSB.
  function automatic int step_of(int gear_value);
    case (gear_value)
      0: step_of = 1024;
      1: step_of = 128;
      2: step_of = 8;
      4: step_of = TRACK;
      5: step_of = SLEW;
      default: step_of = 0;
    endcase
  endfunction

  function automatic logic [30:0] expected_therm(int value);
    for (int k = 0; k < 31; k++) expected_therm[k] = (value >> 4) > k;
  endfunction

  // Icarus 13 reports some wide concatenations as unknown when no bit is, so each output is tested alone.
  function automatic bit unknown_output();
    unknown_output = $isunknown(code) || $isunknown(dac_code) || $isunknown(therm) || $isunknown(bin) || $isunknown(rail);
  endfunction

  function automatic int ones(logic [30:0] lines);
    ones = 0;
    for (int k = 0; k < 31; k++) ones += lines[k];
  endfunction

  // MONITORS
  // Outputs are registered on the REF falling edge, so any other change is a glitch.
  time last_fall = 0;
  bit  after_reset = 1'b0;
  int  glitches = 0, unknowns = 0;

  always @(negedge refclk) last_fall = $time;

  always @(code or dac_code or therm or bin or rail)
    if (rst_n && $time != last_fall) glitches++;

  always @(negedge refclk)
    if (after_reset) begin
      #1;
      if (unknown_output()) unknowns++;
    end

  initial run();

  task automatic run();
    int whole_list[20], fraction_list[20], gears[5];
    int start, sum, rail_code, seed;
    logic bb_out;

    // RESET
    // Every other input stays unknown through reset.
    begin_test("reset values without a clock edge");
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    expect_true(!unknown_output(), "unknown output in reset");
    expect_true(code == 19'(256 << 10) && dac_code == 9'd256, "reset code is not 256");
    expect_true(therm == expected_therm(256) && bin == 4'd0, "reset decoder outputs");
    expect_true(rail == 1'b0, "rail flag set in reset");

    tick(2);
    expect_true(!unknown_output(), "unknown output after clock edges in reset");
    end_test();

    @(posedge refclk);
    bb = 1'b0;
    gear = GEAR_HOLD;
    preset_load = 1'b0;
    preset_code = 9'd0;
    #(PERIOD / 4) rst_n = 1'b1;
    after_reset = 1'b1;

    // STEPS BY EACH GEAR
    start = 256 << 10;
    gears = '{0, 1, 2, 4, 5};
    foreach (gears[k]) begin
      automatic int g = gears[k];

      begin_test($sformatf("gear %0d steps up by %0d/1024 LSB", g, step_of(g)));
      preset(256);
      gear = 3'(g);
      bb = 1'b0;
      for (int n = 1; n <= 20; n++) begin
        tick();
        expect_true(code == 19'(start + n * step_of(g)), $sformatf("code %0d after %0d up steps", code, n));
      end
      end_test();

      begin_test($sformatf("gear %0d steps down by %0d/1024 LSB", g, step_of(g)));
      bb = 1'b1;
      for (int n = 1; n <= 40; n++) begin
        tick();
        expect_true(code == 19'(start + (20 - n) * step_of(g)), $sformatf("code %0d after %0d down steps", code, n));
      end
      end_test();
    end

    // SATURATION
    begin_test("saturation at 511 + 1023/1024");
    preset(500);
    gear = GEAR_COARSE;
    bb = 1'b0;
    tick(11);
    expect_true(code == 19'h7FC00, "coarse gear does not reach 511");
    tick();
    expect_true(code == 19'h7FFFF, "coarse step past the top does not saturate");
    tick(5);
    expect_true(code == 19'h7FFFF && dac_code == 9'd511, "code leaves the top rail");
    expect_true(therm == '1 && bin == 4'hF, "decoder outputs at the top rail");
    for (int k = 2; k <= 5; k++) begin
      gear = 3'(k);
      tick(3);
      expect_true(code == 19'h7FFFF, $sformatf("gear %0d step wraps at the top", k));
    end
    gear = GEAR_MEDIUM;
    bb = 1'b1;
    tick();
    expect_true(code == 19'h7FF7F, "first step down from the top rail");
    end_test();

    begin_test("saturation at 0");
    preset(2);
    gear = GEAR_MEDIUM;
    bb = 1'b0;
    tick();
    expect_true(code == 19'd2176, "medium step up from 2");
    gear = GEAR_COARSE;
    bb = 1'b1;
    tick(3);
    expect_true(code == 19'd0, "coarse step below zero does not saturate");
    tick(4);
    expect_true(code == 19'd0 && dac_code == 9'd0 && therm == '0 && bin == 4'd0, "outputs leave the bottom rail");
    for (int k = 2; k <= 5; k++) begin
      gear = 3'(k);
      tick(3);
      expect_true(code == 19'd0, $sformatf("gear %0d step wraps at the bottom", k));
    end
    end_test();

    // HOLD GEAR
    begin_test("gear 3 holds the code");
    preset(300);
    gear = GEAR_HOLD;
    bb = 1'b0;
    tick(5);
    expect_true(code == 19'(300 << 10), "code moved up in hold");
    bb = 1'b1;
    tick(5);
    expect_true(code == 19'(300 << 10), "code moved down in hold");
    end_test();

    // PRESET
    begin_test("preset loads the code and clears the fraction");
    preset(100);
    gear = GEAR_TRACK;
    bb = 1'b0;
    tick(77);
    expect_true(code == 19'((100 << 10) + 77 * TRACK), "tracking steps before the preset");
    gear = GEAR_COARSE;
    bb = 1'b1;
    preset(417);
    expect_true(code == 19'(417 << 10), "preset does not override BB and gear");
    expect_true(dac_code == 9'd417 && bin == 4'(417) && therm == expected_therm(417), "DAC outputs after preset");
    end_test();

    // BB TIMING
    // BB is high only while REF is high and low while REF is low, so it must be read on the falling edge.
    begin_test("BB read on the REF falling edge");
    preset(200);
    gear = GEAR_COARSE;
    for (int n = 1; n <= 8; n++) begin
      @(posedge refclk);
      #(PERIOD / 8) bb = 1'b1;
      @(negedge refclk);
      #1 bb = 1'b0;
      expect_true(code == 19'((200 - n) << 10), $sformatf("code %0d after %0d cycles of late BB", code >> 10, n));
    end
    end_test();

    // SIGMA-DELTA
    // The fraction is set by tracking steps of 1/1024 LSB from a preset, then held.
    begin_test("sigma-delta mean over 1024 cycles equals code plus fraction");
    whole_list = '{256, 256, 256, 256, 0, 300, 510, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    fraction_list = '{0, 1, 512, 1023, 37, 800, 1023, 3, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    seed = 7;
    for (int i = 8; i < 20; i++) begin
      whole_list[i] = $urandom(seed) % 511;
      fraction_list[i] = $urandom(seed) % 1024;
    end
    for (int i = 0; i < 20; i++) begin
      automatic int whole = whole_list[i], fraction = fraction_list[i];

      sum = 0;
      preset(whole);
        gear = GEAR_TRACK;
        bb = 1'b0;
        tick(fraction);
        gear = GEAR_HOLD;
        expect_true(code == 19'((whole << 10) + fraction), $sformatf("fraction setup %0d + %0d/1024", whole, fraction));
        for (int n = 0; n < 1024; n++) begin
          tick();
          sum += dac_code;
          expect_true(dac_code == 9'(whole) || dac_code == 9'(whole + 1), $sformatf("DAC code %0d outside %0d..%0d", dac_code, whole, whole + 1));
          expect_true(bin == dac_code[3:0] && therm == expected_therm(dac_code), "decoder does not follow the dithered code");
        end
        // The mean must lie within 1/1024 LSB of code + fraction/1024.
        expect_true(sum >= 1024 * whole + fraction - 1 && sum <= 1024 * whole + fraction + 1,
                    $sformatf("mean %0d/1024 for %0d + %0d/1024", sum, whole, fraction));
    end
    end_test();

    begin_test("dither carry saturates at 511");
    preset(511);
    gear = GEAR_ACQUIRE;
    bb = 1'b0;
    tick(90);
    gear = GEAR_HOLD;
    for (int n = 0; n < 1024; n++) begin
      tick();
      expect_true(dac_code == 9'd511 && therm == '1 && bin == 4'hF, "DAC code passes 511");
    end
    end_test();

    // DECODER, EVERY CODE
    begin_test("thermometer and binary outputs for all 512 codes");
    gear = GEAR_HOLD;
    for (int value = 0; value < 512; value++) begin
      preset(value);
      expect_true(code == 19'(value << 10) && dac_code == 9'(value), $sformatf("code %0d not loaded", value));
      expect_true(therm == expected_therm(value), $sformatf("THERM %b for code %0d", therm, value));
      expect_true(bin == 4'(value), $sformatf("BIN %b for code %0d", bin, value));
      expect_true(16 * ones(therm) + bin == value, $sformatf("DAC weight wrong for code %0d", value));
    end
    end_test();

    // RAIL FLAG
    for (int i = 0; i < 2; i++) begin
      rail_code = i == 0 ? 0 : 511;
      bb_out = i == 0 ? 1'b1 : 1'b0;

      begin_test($sformatf("rail flag after 64 cycles at %0d", rail_code));
      preset(256);
      preset(rail_code);  // first cycle at the rail
      gear = GEAR_ACQUIRE;
      for (int n = 2; n <= 63; n++) begin
        bb = n % 2 ? ~bb_out : bb_out;  // dither within the rail LSB
        tick();
        expect_true(!rail, $sformatf("rail flag after %0d cycles", n));
      end
      bb = bb_out;
      tick();
      expect_true(rail, "no rail flag after 64 cycles");
      tick(50);
      expect_true(rail, "rail flag dropped while at the rail");
      gear = GEAR_COARSE;
      bb = ~bb_out;
      tick();
      expect_true(!rail && code[18:10] == 9'(i == 0 ? 1 : 510), "rail flag held after leaving the rail");
      end_test();
    end

    begin_test("no rail flag one LSB from the rail");
    preset(1);
    gear = GEAR_HOLD;
    tick(200);
    expect_true(!rail, "rail flag at code 1");
    preset(510);
    tick(200);
    expect_true(!rail, "rail flag at code 510");
    end_test();

    // COARSE SEARCHES
    // A trial counts 63 (slow) below the target code and 64 above, and a slow trial keeps its bit. The
    // search ends 48 LSB above the last trial middle below the target, at most 511; when no trial is
    // below it, 48 LSB above the lowest middle the search can reach. Without search_given three trials
    // start at 288 whatever search_high says; with it the top bit is search_high's and two trials start
    // at 160 or 416.
    for (int mode = 0; mode < 4; mode++) begin
      automatic bit given = mode >= 2, high = mode % 2;
      automatic int trials = given ? 2 : 3, first = given ? (high ? 416 : 160) : 288;

      // Icarus 13 gives an empty string from a conditional between two strings.
      if (given) begin_test($sformatf("coarse search of two bits below a given top bit %0d", high));
      else       begin_test($sformatf("coarse search of the top three bits, search_high %0d ignored", high));
      gear = GEAR_HOLD;
      for (int target = 0; target <= 512; target += 7) begin
        automatic int lowest = given && high ? 4 : 0, result = lowest, bit_value = given ? 2 : 4;
        automatic int expected = lowest * 64 + 32;

        for (int r = lowest; r < lowest + (given ? 4 : 8); r++) if (r * 64 + 32 < target) expected = r * 64 + 32;
        expected = expected + 48 > 511 ? 511 : expected + 48;
        preset(100);
        search_given = given;
        search_high = high;
        search_start = 1'b1;
        tick();
        search_start = 1'b0;
        {search_given, search_high} = '0;  // read with search_start only
        expect_true(code == 19'(first << 10), $sformatf("first trial at %0d + %0d/1024, not %0d", code >> 10, code[9:0], first));
        for (int n = 0; n < trials; n++) begin
          // Trial n at its exact code, three cycles after the last decision.
          expect_true(code == 19'(((result | bit_value) * 64 + 32) << 10),
                      $sformatf("target %0d: trial %0d at %0d + %0d/1024, not %0d", target, n, code >> 10, code[9:0],
                                (result | bit_value) * 64 + 32));
          if ((result | bit_value) * 64 + 32 < target) result |= bit_value;
          bit_value >>= 1;
          count = (code >> 10) < target ? 10'd63 : 10'd64;
          search_decide = 1'b1;
          tick();
          search_decide = 1'b0;
          tick(3);
        end
        expect_true(code == 19'(expected << 10), $sformatf("target %0d: search ends at %0d, not %0d", target, code >> 10, expected));
        count = 10'd0;
        search_decide = 1'b1;
        tick();
        search_decide = 1'b0;
        expect_true(code == 19'(expected << 10), "a decision after the last trial moved the code");
      end
      end_test();
    end

    // LEVEL LOAD
    begin_test("level load: the whole code with its fraction, over BB and gear");
    preset(200);
    gear = GEAR_COARSE;
    bb = 1'b1;
    level_value = 19'h351AD;
    level_load = 1'b1;
    tick();
    level_load = 1'b0;
    expect_true(code == 19'h351AD, $sformatf("code %h after a load of 351AD", code));
    gear = GEAR_ACQUIRE;
    bb = 1'b0;
    tick(3);
    expect_true(code == 19'h351C5, $sformatf("three 1/128-LSB steps up from the level: %h", code));
    gear = GEAR_MEDIUM;
    bb = 1'b1;
    tick(2);
    expect_true(code == 19'h350C5, $sformatf("two medium steps down from the level: %h", code));
    gear = GEAR_HOLD;
    level_value = 19'h00001;
    level_load = 1'b1;
    tick();
    level_load = 1'b0;
    expect_true(code == 19'h00001 && dac_code <= 9'd1, $sformatf("code %h after a load of 00001", code));
    end_test();

    begin_test("level load at both ends of the code");
    gear = GEAR_COARSE;
    bb = 1'b0;
    level_value = 19'h7FFFF;
    level_load = 1'b1;
    tick();
    level_load = 1'b0;
    expect_true(code == 19'h7FFFF && dac_code == 9'd511, $sformatf("code %h after a load of 7FFFF", code));
    tick();
    expect_true(code == 19'h7FFFF, "step up from a loaded 7FFFF");
    bb = 1'b1;
    level_value = 19'h00000;
    level_load = 1'b1;
    tick();
    level_load = 1'b0;
    expect_true(code == 19'h00000 && dac_code == 9'd0 && therm == '0, $sformatf("code %h after a load of 00000", code));
    tick();
    expect_true(code == 19'h00000, "step down from a loaded 00000");
    end_test();

    // A preset wins over a level load; a level load wins over the coarse search's loads.
    begin_test("level load order: after preset, before the coarse search");
    gear = GEAR_HOLD;
    level_value = 19'h21909;
    level_load = 1'b1;
    preset(99);
    expect_true(code == 19'(99 << 10), $sformatf("level load won over preset: %h", code));
    search_start = 1'b1;
    tick();
    search_start = 1'b0;
    expect_true(code == 19'h21909, $sformatf("search start won over a level load: %h", code));
    count = 10'd63;
    search_decide = 1'b1;
    level_value = 19'h091A3;
    tick();
    search_decide = 1'b0;
    level_load = 1'b0;
    expect_true(code == 19'h091A3, $sformatf("search decision won over a level load: %h", code));
    end_test();

    begin_test("sigma-delta mean over 1024 cycles from a level load");
    gear = GEAR_HOLD;
    for (int i = 0; i < 4; i++) begin
      automatic logic [18:0] value = i == 0 ? 19'h351AD : i == 1 ? 19'h00001 : i == 2 ? 19'h7FBFF : 19'h403FF;
      automatic int whole = value >> 10, fraction = value & 1023;

      sum = 0;
      level_value = value;
      level_load = 1'b1;
      tick();
      level_load = 1'b0;
      for (int n = 0; n < 1024; n++) begin
        tick();
        sum += dac_code;
      end
      expect_true(code == value, $sformatf("level %h moved in hold", value));
      expect_true(sum >= 1024 * whole + fraction - 1 && sum <= 1024 * whole + fraction + 1,
                  $sformatf("mean %0d/1024 for level %h", sum, value));
    end
    end_test();

    // ASYNCHRONOUS RESET
    begin_test("reset asserts without a clock edge");
    preset(37);
    @(posedge refclk);
    #(PERIOD / 8);
    after_reset = 1'b0;
    rst_n = 1'b0;
    #1;
    expect_true(code == 19'(256 << 10) && dac_code == 9'd256 && therm == expected_therm(256) && bin == 4'd0 && !rail,
                "outputs not reset before the next edge");
    tick(3);
    expect_true(code == 19'(256 << 10) && !unknown_output(), "outputs move in reset");
    end_test();

    begin_test("outputs change only on the REF falling edge");
    expect_true(glitches == 0, $sformatf("%0d output changes away from a falling edge", glitches));
    end_test();

    begin_test("no unknown output after reset");
    expect_true(unknowns == 0, $sformatf("%0d cycles with an unknown output", unknowns));
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule
