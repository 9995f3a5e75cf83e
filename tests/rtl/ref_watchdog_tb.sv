// Self-checking testbench of ref_watchdog: quiet at two DIV8 edges a REF cycle, one flag for a missing REF edge.
`timescale 1ps / 1ps

module ref_watchdog_tb;

  localparam time PERIOD = 4000;

  logic refclk = 1'b1, rst_n = 1'b0, div8 = 1'b1, missing;
  bit   drop = 0;   // leaves the next REF cycle out
  real  ratio = 2.0; // DIV8 periods a REF period

  ref_watchdog dut (.*);

  // REF with a cycle left out on request; DIV8 rises with REF's edges at a ratio of 2.
  initial forever begin
    #(PERIOD / 2);
    if (drop) begin
      #(PERIOD / 2);
      drop = 0;
      #(PERIOD / 2);
    end else begin
      refclk = 1'b0;
      #(PERIOD / 2);
    end
    refclk = 1'b1;
  end

  initial forever begin
    #(PERIOD / ratio / 2) div8 = ~div8;
  end

  `include "tally.svh"

  int flags;

  task automatic no_flags(string name, int cycles);
    begin_test(name);
    count_flags(cycles);
    expect_true(flags == 0, $sformatf("%0d flags", flags));
    end_test();
  endtask

  task automatic count_flags(int cycles);
    flags = 0;
    repeat (cycles) begin
      tick();
      flags += missing;
    end
  endtask

  initial begin
    tick(3);
    rst_n = 1'b1;
    tick(8);

    no_flags("locked: no flag over 200 REF cycles", 200);

    begin_test("one REF cycle left out: one flag within 8 cycles");
    drop = 1;
    count_flags(8);
    expect_true(flags == 1, $sformatf("%0d flags", flags));
    count_flags(100);
    expect_true(flags == 0, $sformatf("%0d flags after the gap", flags));
    end_test();

    ratio = 2.9;
    no_flags("DIV8 at 2.9 REF: no flag", 200);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
