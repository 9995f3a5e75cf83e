// Self-checking testbench of freq_count: known DIV8 rates, both windows, back-to-back windows, a stopped DIV8, the drain.
`timescale 1ps / 1fs

module freq_count_tb;

  localparam int  DRAIN = 8;        // freq_count's DRAIN_CYCLES
  localparam real SLOWEST_RING_HZ = 0.96e9;  // lowest frequency at ss

  real        period = 4000.0;      // 250 MHz reference

  logic       refclk = 1'b1, div8 = 1'b0, rst_n;
  logic       start = 1'b0, long_window = 1'b0, continuous = 1'b0;
  logic       busy, done;
  logic [9:0] count;
  real        div8_ratio = 2.0;     // DIV8 rising edges per REF cycle; 0 stops DIV8
  real        div8_phase = 0.37;    // start of DIV8 within a REF period
  int         swallow = 0;          // DIV8 rising edges to drop

  freq_count dut (.*);

  always #(period / 2) refclk = ~refclk;

  initial begin
    #(div8_phase * period);
    forever begin
      if (div8_ratio == 0.0) #(period);
      else begin
        #(period / div8_ratio / 2.0);
        // A swallowed rising edge keeps DIV8 low for one more period.
        if (!div8 && swallow > 0) begin
          swallow--;
          #(period / div8_ratio / 2.0);
        end else
          div8 = ~div8;
      end
    end
  end

  `include "tally.svh"

  int cycle = 0;
  always @(negedge refclk) cycle++;

  // One window from a start pulse; returns the count and the cycles from start to done.
  task automatic measure(bit long, output int value, output int latency);
    int begun;
    start = 1'b1;
    long_window = long;
    tick();
    start = 1'b0;
    long_window = 1'b0;
    begun = cycle;
    while (!done && cycle < begun + 200) tick();
    value = done ? int'(count) : -1;
    latency = cycle - begun;
    tick(2);
  endtask

  // Back-to-back windows for a number of cycles, two DIV8 edges lost at slip_cycle (never if negative);
  // the counts read go to windows[0 .. windows_seen - 1].
  int windows[16];
  int windows_seen;

  task automatic back_to_back(int cycles, int slip_cycle);
    continuous = 1'b1;
    start = 1'b1;
    tick();
    start = 1'b0;
    windows_seen = 0;
    for (int n = 0; n < cycles; n++) begin
      if (n == slip_cycle) swallow = 2;
      tick();
      if (done && windows_seen < 16) begin
        windows[windows_seen] = count;
        windows_seen++;
      end
    end
    continuous = 1'b0;
  endtask

  initial run();

  task automatic run();
    int value, latency;

    begin_test("reset: idle, count 0");
    #(period / 8) rst_n = 1'b0;
    #1;
    expect_true(!busy && !done && count == 10'd0, "outputs not at reset values");
    tick(3);
    rst_n = 1'b1;
    tick(2);
    end_test();

    begin_test("32-cycle window at two DIV8 edges a cycle counts 64");
    for (int n = 0; n < 6; n++) begin
      measure(1'b0, value, latency);
      expect_true(value == 64, $sformatf("count %0d", value));
      expect_true(latency == 32 + DRAIN, $sformatf("done %0d cycles after start", latency));
      tick(5 + n);
    end
    end_test();

    begin_test("64-cycle window counts 128");
    measure(1'b1, value, latency);
    expect_true(value == 128 && latency == 64 + DRAIN, $sformatf("count %0d after %0d cycles", value, latency));
    end_test();

    begin_test("counts follow the DIV8 rate within one edge, both windows");
    for (int i = 0; i < 5; i++) begin
      automatic real ratio = i == 0 ? 1.0 : i == 1 ? 1.5 : i == 2 ? 2.03 : i == 3 ? 2.5 : 3.7;
      div8_ratio = ratio;
      tick(10);
      measure(1'b0, value, latency);
      expect_true(value >= $floor(32 * ratio) && value <= $ceil(32 * ratio), $sformatf("short: %0d at %.2f a cycle", value, ratio));
      measure(1'b1, value, latency);
      expect_true(value >= $floor(64 * ratio) && value <= $ceil(64 * ratio), $sformatf("long: %0d at %.2f a cycle", value, ratio));
    end
    div8_ratio = 2.0;
    end_test();

    begin_test("stopped DIV8 reads 0, never the last count");
    measure(1'b0, value, latency);
    expect_true(value == 64, "count before the stop");
    div8_ratio = 0.0;
    tick(5);
    measure(1'b0, value, latency);
    expect_true(value == 0, $sformatf("count %0d with DIV8 stopped", value));
    measure(1'b1, value, latency);
    expect_true(value == 0, $sformatf("long count %0d with DIV8 stopped", value));
    div8_ratio = 2.0;
    tick(5);
    end_test();

    begin_test("start ignored while a window is open");
    start = 1'b1;
    tick();
    tick(10);
    expect_true(busy, "not busy in a window");
    tick(30);
    start = 1'b0;
    while (!done) tick();
    expect_true(count == 10'd64, $sformatf("count %0d", count));
    tick(10);
    end_test();

    begin_test("back-to-back windows: a count every 32 cycles, a slip of two edges shows");
    back_to_back(32 * 8 + 8, 32 * 4 + 10);
    expect_true(windows_seen == 8, $sformatf("%0d counts in 8 windows", windows_seen));
    // The window holding the lost edges reads two or three short; the next one gives back what the
    // shifted boundary took, so the two add up to 126.
    for (int k = 0; k < windows_seen; k++)
      if (k != 4 && k != 5) expect_true(windows[k] == 64, $sformatf("window %0d count %0d", k, windows[k]));
    expect_true(windows_seen > 5 && windows[4] <= 62 && windows[4] + windows[5] == 126,
                $sformatf("windows with the slip count %0d and %0d", windows[4], windows[5]));
    tick(40);
    expect_true(!busy, "still busy after continuous fell");
    end_test();

    // DRAIN
    // The ring's lowest frequency at ss against the fastest reference: three DIV8 edges take 7.0 REF
    // cycles. Each window must read its own count, 13 or 14 edges in 32 cycles and 27 or 28 in 64,
    // whatever the DIV8 phase and the gap before it; a read before the capture gives 0, or the count
    // of the gap or the window before.
    begin_test("slowest ring at 281.25 MHz: each window reads its own count after the drain");
    period = 1e12 / 281.25e6;
    div8_ratio = SLOWEST_RING_HZ / 8.0 / 281.25e6;
    for (int n = 0; n < 24; n++) begin
      tick(1 + 3 * n);
      measure(n % 2 == 1, value, latency);
      if (n % 2 == 0)
        expect_true(value >= $floor(32 * div8_ratio) && value <= $ceil(32 * div8_ratio),
                    $sformatf("short window %0d: %0d at %.4f a cycle", n, value, div8_ratio));
      else
        expect_true(value >= $floor(64 * div8_ratio) && value <= $ceil(64 * div8_ratio),
                    $sformatf("long window %0d: %0d at %.4f a cycle", n, value, div8_ratio));
    end
    end_test();

    begin_test("slowest ring at 281.25 MHz, back-to-back windows: 13 or 14 in each");
    back_to_back(32 * 8 + 2 * DRAIN, -1);
    expect_true(windows_seen == 8, $sformatf("%0d counts in 8 windows", windows_seen));
    for (int k = 0; k < windows_seen; k++)
      expect_true(windows[k] == 13 || windows[k] == 14, $sformatf("window %0d count %0d", k, windows[k]));
    tick(40);
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule
