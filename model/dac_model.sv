// dac9: VREF against code and supply, through its output filter, with the bias start.
`timescale 1ps / 1fs

module dac_model (
    input  logic        tick,
    input  logic        enable,     // the bias that feeds the DAC
    input  logic [30:0] therm,
    input  logic [3:0]  bin,
    input  real         vdd,
    output real         vref,
    output int          code
);
  import model_parameters::*;

  real step, tau, start, ready_tau;
  real supply[3], vref0[3], vref256[3], vref511[3];
  real ready;   // share of the bias current that has started

  initial begin
    step       = lookup("model_step_s");
    tau        = lookup("dac_tau_s");
    start      = lookup("dac_start_s");
    supply[0]  = lookup("supply_low_v");
    supply[1]  = lookup("supply_nominal_v");
    supply[2]  = lookup("supply_high_v");
    vref0[0]   = lookup("dac_low_code0_vref_v");
    vref0[1]   = lookup("dac_nominal_code0_vref_v");
    vref0[2]   = lookup("dac_high_code0_vref_v");
    vref256[0] = lookup("dac_low_code256_vref_v");
    vref256[1] = lookup("dac_nominal_code256_vref_v");
    vref256[2] = lookup("dac_high_code256_vref_v");
    vref511[0] = lookup("dac_low_code511_vref_v");
    vref511[1] = lookup("dac_nominal_code511_vref_v");
    vref511[2] = lookup("dac_high_code511_vref_v");
    // The measured start (63%) is the bias start and the output filter in series.
    ready_tau  = (start - tau > 0.1 * start) ? start - tau : 0.1 * start;
    ready      = 0.0;
    vref       = 0.0;
  end

  // CODE
  always_comb begin
    code = int'(bin);
    for (int k = 0; k < 31; k++) code += therm[k] ? 16 : 0;
  end

  function automatic real transfer(input int at_code, input real supply_now);
    real at0, at256, at511;
    at0   = interpolate3(supply_now, supply[0], supply[1], supply[2], vref0[0], vref0[1], vref0[2]);
    at256 = interpolate3(supply_now, supply[0], supply[1], supply[2], vref256[0], vref256[1], vref256[2]);
    at511 = interpolate3(supply_now, supply[0], supply[1], supply[2], vref511[0], vref511[1], vref511[2]);
    return interpolate3(real'(at_code), 0.0, 256.0, 511.0, at0, at256, at511);
  endfunction

  // Settled at a code and the present supply.
  task automatic preset(input int at_code);
    ready = 1.0;
    vref  = transfer(at_code, vdd);
  endtask

  // VREF = ready * f(code, VDD), filtered with tau.
  real target;
  always @(posedge tick) begin
    target = ready * transfer(code, vdd);
    ready  <= enable ? ready + (1.0 - ready) * (1.0 - $exp(-step / ready_tau)) : 0.0;
    vref   <= vref + (target - vref) * (1.0 - $exp(-step / tau));
  end

endmodule
