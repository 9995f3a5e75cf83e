// charge_pump: UP sinks and DOWN sources current on VFINE; the charge of each step goes to the filter.
`timescale 1ps / 1fs

module pump_model (
    input  logic       tick,
    input  logic       enable,
    input  logic       up,
    input  logic       down,
    input  logic [1:0] trim,
    output real        current    // A into VFINE, mean over the last step
);
  import model_parameters::*;

  real step, up_amperes, down_amperes, share[4];
  initial begin
    step         = lookup("model_step_s");
    up_amperes   = lookup("pump_up_a");
    down_amperes = lookup("pump_down_a");
    for (int t = 0; t < 4; t++) share[t] = lookup($sformatf("pump_trim%0d_share", t));
    current = 0.0;
  end

  // i = share(TRIM) (DOWN Idown - UP Iup), integrated exactly between switch events.
  // $realtime / 1e12: Verilator 5.046 cuts $realtime to whole ps when it is multiplied.
  real now, charge, mark, flowing;
  initial begin
    charge  = 0.0;
    mark    = 0.0;
    flowing = 0.0;
  end

  always @(up or down or enable or trim) begin
    now     = $realtime / 1e12;
    charge  = charge + flowing * (now - mark);
    mark    = now;
    flowing = enable ? share[trim] * ((down ? down_amperes : 0.0) - (up ? up_amperes : 0.0)) : 0.0;
  end

  always @(posedge tick) begin
    now     = $realtime / 1e12;
    charge  = charge + flowing * (now - mark);
    mark    = now;
    current <= charge / step;
    charge  = 0.0;
  end

endmodule
