// Self-checking testbench of band_search: trial order, lean down, end-code checks, reserve, high, failures, slots.
`timescale 1ps / 1ps

module band_search_tb;

  localparam time PERIOD = 4000;
  localparam int  SETTLE = 6;      // band step; unequal to END_SETTLE so that a swap shows
  localparam int  END_SETTLE = 10; // step to an end code
  localparam int  WINDOW = 5;      // count_start to count_done

  logic       refclk = 1'b1, rst_n;
  logic       start = 1'b0, cancel = 1'b0, count_done = 1'b0;
  logic [9:0] count = 10'd0;
  logic       count_start, count_long, code_load, done, fail, fail_low, high;
  logic [2:0] band;
  logic [8:0] code_value;

  band_search #(
      .SETTLE_CYCLES    (SETTLE),
      .END_SETTLE_CYCLES(END_SETTLE)
  ) dut (.*);

  always #(PERIOD / 2) refclk = ~refclk;

  `include "tally.svh"

  // COUNTER STAND-IN
  // Answers come from tables: trials at code 256 in the 32-cycle window (target 64), end codes in
  // the 64-cycle window (target 128, reserve 2).
  int       middle_count[8], bottom_count[8], top_count[8];
  int       cycle = 0, answered = 0;
  logic [8:0] dac = 9'd256;
  string    trials;
  int       gaps[$];

  always @(negedge refclk) cycle++;
  always @(negedge refclk) if (code_load) dac <= code_value;

  int value;

  initial forever begin
    @(negedge refclk);
    #1;
    if (count_start) begin
      value = -1;
      if (!count_long && dac == 9'd256) value = middle_count[band];
      if (count_long && dac == 9'd0)    value = bottom_count[band];
      if (count_long && dac == 9'd511)  value = top_count[band];
      trials = {trials, $sformatf(" %0d", band)};
      if (count_long) trials = {trials, $sformatf("@%0d", dac)};
      gaps.push_back(cycle - 1 - answered);
      repeat (WINDOW) @(negedge refclk);
      #1;
      count = value < 0 ? 10'd0 : 10'(value);
      count_done = 1'b1;
      answered = cycle;
      @(negedge refclk);
      #1;
      count_done = 1'b0;
    end
  end

  // HELPERS
  // Bands from first upward count fast at code 256 (65 against 64), the rest slow (63).
  task automatic fast_from(int first);
    for (int b = 0; b < 8; b++) middle_count[b] = b >= first ? 65 : 63;
  endtask

  // Every band ends inside the reserve at both end codes.
  task automatic ends_fit();
    for (int b = 0; b < 8; b++) begin
      bottom_count[b] = 120;
      top_count[b] = 136;
    end
  endtask

  // One search: trial list, result band and flags, and done's width.
  task automatic search(output int found, output bit failed_search, output bit low, output bit above,
                        output int done_width);
    trials = "";
    gaps.delete();
    found = -1;
    failed_search = 1'b0;
    low = 1'b0;
    above = 1'b0;
    done_width = 0;
    start = 1'b1;
    answered = cycle;
    tick();
    start = 1'b0;
    for (int n = 0; n < 2000 && done !== 1'b1; n++) tick();
    if (done === 1'b1) begin
      found = band;
      failed_search = fail;
      low = fail_low;
      above = high;
    end
    while (done === 1'b1 && done_width < 10) begin
      done_width++;
      tick();
    end
  endtask

  // Runs a search and checks its trials and its outcome. high is read with done and left free with
  // fail (high_flag -1), where the sequencer does not read it.
  task automatic expect_search(string order, int found_band, int high_flag, bit fail_flag = 1'b0, bit low_flag = 1'b0);
    int found, width;
    bit failed_search, low, above;
    search(found, failed_search, low, above, width);
    expect_true(trials == order, $sformatf("trials%s, expected%s", trials, order));
    expect_true(found == found_band, $sformatf("band %0d, expected %0d", found, found_band));
    expect_true(failed_search == fail_flag && low == low_flag,
                $sformatf("fail %b fail_low %b, expected %b %b", failed_search, low, fail_flag, low_flag));
    if (high_flag >= 0) expect_true(above == high_flag, $sformatf("high %b with done, expected %0d", above, high_flag));
    expect_true(width == 1, $sformatf("done high for %0d cycles", width));
    expect_true(band == found_band, "band does not hold the result after done");
  endtask

  // SLOT BENCHES
  band_search_slots #(.SETTLE(64), .END_SETTLE(64)) wide (.refclk(refclk), .rst_n(rst_n));
  band_search_slots #(.DEFAULTS(1'b1)) defaults (.refclk(refclk), .rst_n(rst_n));

  initial run();

  task automatic run();
    begin_test("reset: band 4, code 256, no request");
    rst_n = 1'b1;
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    expect_true(band == 3'd4 && code_value == 9'd256, $sformatf("band %0d code %0d", band, code_value));
    expect_true(!count_start && !code_load && !done && !fail && !fail_low && !high, "request or status in reset");
    tick(2);
    rst_n = 1'b1;
    tick(20);
    expect_true(band == 3'd4 && !count_start && !done, "search ran without start");
    end_test();

    // BINARY SEARCH ORDER
    // Band 3 first, then 1 or 5, then the even band between; the result is the lowest band counted fast.
    begin_test("binary search order from band 4, every boundary");
    ends_fit();
    fast_from(0); expect_search(" 3 1 0 0@0", 0, 0);
    fast_from(1); expect_search(" 3 1 0 1@0", 1, 0);
    fast_from(2); expect_search(" 3 1 2 2@0", 2, 0);
    fast_from(3); expect_search(" 3 1 2 3@0", 3, 0);
    fast_from(4); expect_search(" 3 5 4 4@0", 4, 0);
    fast_from(5); expect_search(" 3 5 4 5@0", 5, 0);
    fast_from(6); expect_search(" 3 5 6 6@0", 6, 0);
    fast_from(7); expect_search(" 3 5 6 6@511", 6, 1);
    fast_from(8); expect_search(" 3 5 6 6@511", 6, 1);
    end_test();

    begin_test("code loads: 256 for the trials, then the end code");
    fast_from(4);
    expect_search(" 3 5 4 4@0", 4, 0);
    expect_true(dac == 9'd0, $sformatf("code %0d after a downward check", dac));
    fast_from(8);
    expect_search(" 3 5 6 6@511", 6, 1);
    expect_true(dac == 9'd511, $sformatf("code %0d after an upward check", dac));
    end_test();

    // LEAN TO THE LOWER BAND
    // A count equal to the target is fast, so the boundary band goes to the one below.
    begin_test("lean down: 64 counts fast, 63 slow");
    ends_fit();
    for (int b = 0; b < 8; b++) middle_count[b] = b >= 4 ? 64 : 63;
    expect_search(" 3 5 4 4@0", 4, 0);
    for (int b = 0; b < 8; b++) middle_count[b] = b >= 3 ? 64 : 63;
    expect_search(" 3 1 2 3@0", 3, 0);
    end_test();

    // RESERVE AT THE BOTTOM END
    begin_test("end-code check at code 0: 126 keeps the band, 127 steps one band down");
    ends_fit();
    fast_from(5);
    bottom_count[5] = 126;
    expect_search(" 3 5 4 5@0", 5, 0);
    bottom_count[5] = 127;
    expect_search(" 3 5 4 5@0", 4, 1);
    // The stepped band is not counted again.
    bottom_count[4] = 200;
    expect_search(" 3 5 4 5@0", 4, 1);
    end_test();

    // RESERVE AT THE TOP END
    begin_test("end-code check at code 511: band 6 with 130 ends, 129 goes on to band 7");
    ends_fit();
    fast_from(8);
    top_count[6] = 130;
    expect_search(" 3 5 6 6@511", 6, 1);
    top_count[6] = 129;
    top_count[7] = 130;
    expect_search(" 3 5 6 6@511 7@511", 7, 0);
    end_test();

    // HIGH
    // With done, high says the target lies above code 256 in the result band: a band stepped down at
    // the bottom check was slow at 256, and band 6 reaching at 511 was slow at 256 too.
    begin_test("high: 0 after a passing bottom check, 1 after a step down, 1 for band 6 at the top, 0 for band 7");
    for (int b = 0; b < 7; b++) begin
      automatic int second = b < 4 ? 1 : 5, third = b < 2 ? 0 : b < 4 ? 2 : b < 6 ? 4 : 6;
      automatic string order = $sformatf(" 3 %0d %0d %0d@0", second, third, b);

      ends_fit();
      fast_from(b);
      expect_search(order, b, 0);
      if (b > 0) begin
        bottom_count[b] = 127;
        expect_search(order, b - 1, 1);
      end
    end
    ends_fit();
    fast_from(7);
    expect_search(" 3 5 6 6@511", 6, 1);
    top_count[6] = 129;
    expect_search(" 3 5 6 6@511 7@511", 7, 0);
    fast_from(8);
    top_count[6] = 130;
    expect_search(" 3 5 6 6@511", 6, 1);
    top_count[6] = 0;
    top_count[7] = 1023;
    expect_search(" 3 5 6 6@511 7@511", 7, 0);
    end_test();

    // FAILURES
    begin_test("CAL_FAIL: band 7 short at code 511");
    ends_fit();
    fast_from(8);
    top_count[6] = 100;
    top_count[7] = 129;
    expect_search(" 3 5 6 6@511 7@511", 7, -1, 1'b1, 1'b0);
    top_count[7] = 0;
    expect_search(" 3 5 6 6@511 7@511", 7, -1, 1'b1, 1'b0);
    end_test();

    begin_test("CAL_FAIL: band 0 too fast at code 0");
    ends_fit();
    fast_from(0);
    bottom_count[0] = 127;
    expect_search(" 3 1 0 0@0", 0, -1, 1'b1, 1'b1);
    bottom_count[0] = 1023;
    expect_search(" 3 1 0 0@0", 0, -1, 1'b1, 1'b1);
    bottom_count[0] = 126;
    expect_search(" 3 1 0 0@0", 0, 0);
    end_test();

    begin_test("a new search clears the last failure");
    ends_fit();
    fast_from(0);
    bottom_count[0] = 127;
    expect_search(" 3 1 0 0@0", 0, -1, 1'b1, 1'b1);
    bottom_count[0] = 120;
    start = 1'b1;
    tick();
    start = 1'b0;
    expect_true(!fail && !fail_low, "fail held into a new search");
    for (int n = 0; n < 2000 && done !== 1'b1; n++) tick();
    expect_true(done === 1'b1 && !fail && band == 3'd0, "second search");
    tick();
    end_test();

    // UNEQUAL COUNTS IN BOTH ORDERS
    // Counts that do not rise with the band, in either order, still give three trials and one result by the rule.
    begin_test("counts falling with the band, and out of order");
    ends_fit();
    for (int b = 0; b < 8; b++) middle_count[b] = 70 - 2 * b;  // bands 0..3 fast
    expect_search(" 3 1 0 0@0", 0, 0);
    for (int b = 0; b < 8; b++) middle_count[b] = b == 3 || b == 6 ? 80 : 40;
    expect_search(" 3 1 2 3@0", 3, 0);
    for (int b = 0; b < 8; b++) middle_count[b] = b == 5 ? 80 : 40;
    expect_search(" 3 5 4 5@0", 5, 0);
    end_test();

    begin_test("counts far from the target in both directions");
    ends_fit();
    for (int b = 0; b < 8; b++) middle_count[b] = b >= 2 ? 1023 : 0;
    expect_search(" 3 1 2 2@0", 2, 0);
    for (int b = 0; b < 8; b++) middle_count[b] = b >= 6 ? 1023 : 0;
    expect_search(" 3 5 6 6@0", 6, 0);
    bottom_count[6] = 0;
    top_count[6] = 1023;
    expect_search(" 3 5 6 6@0", 6, 0);
    end_test();

    // SETTLE SLOTS
    begin_test("settle before each count: SETTLE after a band step, END_SETTLE after an end-code step");
    ends_fit();
    fast_from(8);
    top_count[6] = 129;
    top_count[7] = 130;
    expect_search(" 3 5 6 6@511 7@511", 7, 0);
    expect_true(gaps.size() == 5, $sformatf("%0d windows", gaps.size()));
    if (gaps.size() == 5)
      expect_true(gaps[0] == SETTLE && gaps[1] == SETTLE && gaps[2] == SETTLE && gaps[3] == END_SETTLE && gaps[4] == SETTLE,
                  $sformatf("settle slots %0d %0d %0d %0d %0d", gaps[0], gaps[1], gaps[2], gaps[3], gaps[4]));
    end_test();

    // The timer's full range, and the defaults: 8 after a band step, 56 after an end-code step.
    begin_test("settle slots of 64 cycles, and the default slots");
    wide.run();
    expect_true(wide.gaps.size() == 5 && wide.gaps[0] == 64 && wide.gaps[1] == 64 && wide.gaps[2] == 64
                && wide.gaps[3] == 64 && wide.gaps[4] == 64, $sformatf("64-cycle slots:%s", wide.slots()));
    expect_true(wide.band == 3'd7 && !wide.fail, $sformatf("64-cycle slots: band %0d fail %b", wide.band, wide.fail));
    defaults.run();
    expect_true(defaults.gaps.size() == 5 && defaults.gaps[0] == 8 && defaults.gaps[1] == 8 && defaults.gaps[2] == 8
                && defaults.gaps[3] == 56 && defaults.gaps[4] == 8, $sformatf("default slots:%s", defaults.slots()));
    expect_true(defaults.band == 3'd7 && !defaults.fail, $sformatf("default slots: band %0d fail %b", defaults.band, defaults.fail));
    end_test();

    // CANCEL
    begin_test("cancel: back to idle without done, then a full search");
    ends_fit();
    fast_from(4);
    trials = "";
    start = 1'b1;
    answered = cycle;
    tick();
    start = 1'b0;
    tick(2 * SETTLE + 2 * WINDOW);
    cancel = 1'b1;
    tick();
    cancel = 1'b0;
    for (int n = 0; n < 200; n++) begin
      expect_true(done !== 1'b1 && count_start !== 1'b1, "search went on after cancel");
      tick();
    end
    expect_search(" 3 5 4 4@0", 4, 0);
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule

// A band search of its own with one fixed case: every trial slow, band 6 short at code 511, band 7
// reaching it. Records the settle slot ahead of each count.
module band_search_slots #(
    parameter int SETTLE     = 8,
    parameter int END_SETTLE = 56,
    parameter bit DEFAULTS   = 1'b0   // the module's defaults instead of the two above
) (
    input logic refclk,
    input logic rst_n
);

  localparam int WINDOW = 5;

  logic       start = 1'b0, count_done = 1'b0;
  logic [9:0] count = 10'd0;
  logic       count_start, count_long, code_load, done, fail, fail_low, high;
  logic [2:0] band;
  logic [8:0] code_value;

  if (DEFAULTS) begin : default_slots
    band_search dut (.cancel(1'b0), .*);
  end else begin : given_slots
    band_search #(
        .SETTLE_CYCLES    (SETTLE),
        .END_SETTLE_CYCLES(END_SETTLE)
    ) dut (.cancel(1'b0), .*);
  end

  int         cycle = 0, answered = 0;
  int         gaps[$];
  logic [9:0] value;

  always @(negedge refclk) cycle++;

  initial forever begin
    @(negedge refclk);
    #1;
    if (count_start) begin
      gaps.push_back(cycle - 1 - answered);
      value = !count_long ? 10'd63 : band == 3'd6 ? 10'd129 : 10'd130;
      repeat (WINDOW) @(negedge refclk);
      #1;
      count = value;
      count_done = 1'b1;
      answered = cycle;
      @(negedge refclk);
      #1;
      count_done = 1'b0;
    end
  end

  task automatic run();
    gaps.delete();
    @(negedge refclk);
    #1;
    start = 1'b1;
    answered = cycle;
    @(negedge refclk);
    #1;
    start = 1'b0;
    for (int n = 0; n < 2000 && done !== 1'b1; n++) begin
      @(negedge refclk);
      #1;
    end
  endtask

  function automatic string slots();
    slots = "";
    foreach (gaps[k]) slots = {slots, $sformatf(" %0d", gaps[k])};
  endfunction

endmodule
