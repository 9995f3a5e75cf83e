// Self-checking testbench of lock_detect: window length, sign changes, code band, slips, REF gaps, equal bits and stuck, rail.
`timescale 1ps / 1ps

module lock_detect_tb;

  localparam time PERIOD = 4000;

  logic       refclk = 1'b1, rst_n;
  logic       enable = 1'b0, bb = 1'b0, rail = 1'b0, gap = 1'b0, count_done = 1'b0;
  logic [8:0] code = 9'd300;
  logic [9:0] count = 10'd64;
  logic       lock, stuck;

  lock_detect dut (.*);

  always #(PERIOD / 2) refclk = ~refclk;

  `include "tally.svh"

  // STUCK MONITOR
  // stuck as each falling edge reads it, and the edge at which LOCK last fell.
  int  stuck_edges = 0;
  time stuck_at = 0, lock_fell = 0;

  always @(negedge refclk)
    if (stuck === 1'b1) begin
      stuck_edges++;
      stuck_at = $time;
    end

  always @(negedge lock) lock_fell = $time;

  // Enables the detector with BB changing sign at the given cycles (1-based) of a 128-cycle window;
  // returns the cycle at which LOCK rose, or 0.
  task automatic window(int first_change, int second_change, int wander, output int rose);
    enable = 1'b0;
    tick();
    enable = 1'b1;
    bb = 1'b0;
    rose = 0;
    for (int n = 1; n <= 300 && rose == 0; n++) begin
      if (n == first_change || n == second_change) bb = ~bb;
      code = n == 60 ? 9'(300 + wander) : 9'd300;
      tick();
      if (lock) rose = n;
    end
    code = 9'd300;
  endtask

  initial run();

  task automatic run();
    int rose;

    begin_test("reset: no lock");
    #(PERIOD / 8) rst_n = 1'b0;
    #1;
    expect_true(lock === 1'b0 && stuck === 1'b0, "lock or stuck in reset");
    tick(2);
    rst_n = 1'b1;
    end_test();

    begin_test("two sign changes, steady code: LOCK after exactly 128 cycles");
    window(30, 90, 0, rose);
    expect_true(rose == 128, $sformatf("LOCK at cycle %0d", rose));
    end_test();

    begin_test("one sign change in the window: no lock in that window");
    window(30, 0, 0, rose);
    expect_true(rose == 0 || rose > 128, $sformatf("LOCK at cycle %0d", rose));
    end_test();

    begin_test("code 2 LSB away locks, 3 LSB away starts the window again");
    window(30, 90, 2, rose);
    expect_true(rose == 128, $sformatf("2 LSB: LOCK at cycle %0d", rose));
    window(30, 90, -3, rose);
    expect_true(rose == 0, $sformatf("3 LSB down: LOCK at cycle %0d", rose));
    // Up 3 at cycle 60 and back at 61: the window starts again after cycle 61 and locks 128 later.
    window(70, 90, 3, rose);
    expect_true(rose == 61 + 127, $sformatf("3 LSB up: LOCK at cycle %0d", rose));
    end_test();

    // A slip reported at cycle 40 starts the window again, so LOCK rises 128 cycles after it.
    begin_test("slip windows: 63 and 65 pass, 62 and 66 start the window again");
    for (int i = 0; i < 4; i++) begin
      automatic int value = i == 0 ? 63 : i == 1 ? 65 : i == 2 ? 62 : 66;
      enable = 1'b0;
      tick();
      enable = 1'b1;
      rose = 0;
      for (int n = 1; n <= 200 && rose == 0; n++) begin
        bb = n % 50 == 0 ? ~bb : bb;
        count_done = n == 40;
        count = 10'(value);
        tick();
        if (lock) rose = n;
      end
      count_done = 1'b0;
      if (value == 63 || value == 65) expect_true(rose == 128, $sformatf("count %0d: LOCK at %0d", value, rose));
      else expect_true(rose == 40 + 128, $sformatf("count %0d: LOCK at %0d", value, rose));
    end
    end_test();

    begin_test("after lock: 1023 equal bits hold it, the 1024th loses it with one cycle of stuck");
    window(30, 90, 0, rose);
    bb = ~bb;
    stuck_edges = 0;
    tick();
    for (int n = 2; n <= 1023; n++) tick();
    expect_true(lock === 1'b1 && stuck_edges == 0, $sformatf("lock %b, %0d stuck edges before 1024 equal bits", lock, stuck_edges));
    expect_true(stuck === 1'b1, "no stuck ahead of the 1024th equal bit");
    tick();
    expect_true(lock === 1'b0, "lock held through 1024 equal bits");
    expect_true(stuck_edges == 1 && stuck_at == lock_fell, $sformatf("%0d stuck edges, the last at %0t, LOCK fell at %0t",
                                                                     stuck_edges, stuck_at, lock_fell));
    expect_true(stuck === 1'b0, "stuck held after the 1024th equal bit");
    end_test();

    // The run is held at 1024, so stuck comes once a run; a sign change starts the next run.
    begin_test("stuck before lock, once a run of equal bits, none with enable low");
    enable = 1'b0;
    tick();
    enable = 1'b1;
    stuck_edges = 0;
    for (int n = 1; n <= 1023; n++) tick();
    expect_true(stuck_edges == 0 && stuck === 1'b1, $sformatf("%0d stuck edges in the first 1023 equal bits", stuck_edges));
    tick();
    expect_true(stuck_edges == 1 && lock === 1'b0, $sformatf("%0d stuck edges at the 1024th equal bit", stuck_edges));
    tick(2000);
    expect_true(stuck_edges == 1, $sformatf("%0d stuck edges in 3024 equal bits", stuck_edges));
    bb = ~bb;
    tick(1023);
    expect_true(stuck_edges == 1, "stuck within 1023 bits of a sign change");
    tick();
    expect_true(stuck_edges == 2, $sformatf("%0d stuck edges after the second run", stuck_edges));
    enable = 1'b0;
    tick(3000);
    expect_true(stuck_edges == 2 && stuck === 1'b0, "stuck with enable low");
    // Enable low at the 1024th bit gives no stuck, and clears the run.
    enable = 1'b1;
    tick(1023);
    enable = 1'b0;
    #1;
    expect_true(stuck === 1'b0, "stuck with enable low at the 1024th equal bit");
    tick();
    enable = 1'b1;
    tick(1023);
    expect_true(stuck_edges == 2, "run kept through enable low");
    tick();
    expect_true(stuck_edges == 3, "no stuck 1024 bits after enable");
    end_test();

    begin_test("after lock: a slip, a REF gap or a rail loses it, enable low clears it");
    window(30, 90, 0, rose);
    count = 10'd66;
    count_done = 1'b1;
    tick();
    count_done = 1'b0;
    expect_true(lock === 1'b0, "lock held through a slip");
    count = 10'd64;
    window(30, 90, 0, rose);
    gap = 1'b1;
    tick();
    gap = 1'b0;
    expect_true(lock === 1'b0, "lock held through a REF gap");
    window(30, 90, 0, rose);
    rail = 1'b1;
    tick();
    rail = 1'b0;
    expect_true(lock === 1'b0, "lock held through a rail");
    window(30, 90, 0, rose);
    enable = 1'b0;
    tick();
    expect_true(lock === 1'b0, "lock held with enable low");
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule
