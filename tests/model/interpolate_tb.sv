// Checks interpolate3 on three rising points and with the middle point on either end.
`timescale 1ps / 1fs

module interpolate_tb;
  import model_parameters::*;

  int failures = 0;

  task automatic expect_value(input string what, input real got, input real want);
    if (got != got || (got - want > 1e-9) || (want - got > 1e-9)) begin
      $display("FAIL %s: %g, expected %g", what, got, want);
      failures++;
    end
  endtask

  initial begin
    // THREE POINTS
    expect_value("first segment", interpolate3(0.5, 0.0, 1.0, 3.0, 10.0, 20.0, 40.0), 15.0);
    expect_value("second segment", interpolate3(2.0, 0.0, 1.0, 3.0, 10.0, 20.0, 40.0), 30.0);
    expect_value("below the ends", interpolate3(-1.0, 0.0, 1.0, 3.0, 10.0, 20.0, 40.0), 0.0);
    expect_value("above the ends", interpolate3(4.0, 0.0, 1.0, 3.0, 10.0, 20.0, 40.0), 50.0);
    // MIDDLE ON THE HIGH END (ff: corner supply 0.735 V)
    expect_value("high end, at it", interpolate3(0.735, 0.665, 0.735, 0.735, 1.0, 2.0, 2.0), 2.0);
    expect_value("high end, below", interpolate3(0.700, 0.665, 0.735, 0.735, 1.0, 2.0, 2.0), 1.5);
    // MIDDLE ON THE LOW END (ss: corner supply 0.665 V)
    expect_value("low end, at it", interpolate3(0.665, 0.665, 0.665, 0.735, 1.0, 1.0, 2.0), 1.0);
    expect_value("low end, above", interpolate3(0.700, 0.665, 0.665, 0.735, 1.0, 1.0, 2.0), 1.5);
    expect_value("one point", interpolate3(0.7, 0.7, 0.7, 0.7, 3.0, 3.0, 3.0), 3.0);
    $display("interpolate_failures = %0d", failures);
    $finish;
  end

endmodule
