// bias_gen: VBIAS's open-circuit source, rising from zero when EN rises.
`timescale 1ps / 1fs

module bias_model (
    input  logic tick,
    input  logic enable,
    input  real  vdd,
    output real  source        // V; the source resistance and decap are in fine_filter_model
);
  import model_parameters::*;

  real step, supply_low, supply_nominal, supply_high, vbias_low, vbias_nominal, vbias_high;
  real start, resistance, decap, tau;

  initial begin
    step           = lookup("model_step_s");
    supply_low     = lookup("supply_low_v");
    supply_nominal = lookup("supply_nominal_v");
    supply_high    = lookup("supply_high_v");
    vbias_low      = lookup("bias_low_vbias_v");
    vbias_nominal  = lookup("bias_nominal_vbias_v");
    vbias_high     = lookup("bias_high_vbias_v");
    start          = lookup("bias_start_s");
    resistance     = lookup("bias_source_ohm");
    decap          = lookup("bias_decap_f");
    // The measured start (63%) is the source's lag and the decap's pole in series.
    tau            = (start - resistance * decap > 0.1 * start) ? start - resistance * decap : 0.1 * start;
    source         = 0.0;
  end

  // Settled at the present supply.
  task automatic preset;
    source = interpolate3(vdd, supply_low, supply_nominal, supply_high, vbias_low, vbias_nominal, vbias_high);
  endtask

  // VBIAS = f(VDD), settling with tau after EN; EN low pulls it to zero.
  real target;
  always @(posedge tick) begin
    target = enable ? interpolate3(vdd, supply_low, supply_nominal, supply_high,
                                   vbias_low, vbias_nominal, vbias_high) : 0.0;
    source <= source + (target - source) * (1.0 - $exp(-step / tau));
  end

endmodule
