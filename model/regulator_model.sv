// regulator: VREG follows VREF through the tap with its closed-loop response.
`timescale 1ps / 1fs

module regulator_model (
    input  logic tick,
    input  logic enable,
    input  real  vref,
    input  real  vdd,
    output real  vreg
);
  import model_parameters::*;

  real step, supply[3], vref_at[3][3], vreg_at[3][3];
  real window_low, window_high, omega_low, omega_high, damping_low, damping_high;
  bit  second_order;
  real slope;   // dVREG/dt

  // Damping and natural frequency of the second-order low-pass with this -3 dB point and peaking.
  function automatic real damping(input real peaking_db);
    real peak;
    if (peaking_db <= 0.01) return 1.0 / $sqrt(2.0);
    peak = 10.0 ** (peaking_db / 20.0);
    return $sqrt((1.0 - $sqrt(1.0 - 1.0 / (peak * peak))) / 2.0);
  endfunction

  function automatic real natural(input real bandwidth_hz, input real zeta);
    return 2.0 * 3.14159265358979 * bandwidth_hz
           / $sqrt(1.0 - 2.0 * zeta * zeta + $sqrt(4.0 * zeta ** 4 - 4.0 * zeta * zeta + 2.0));
  endfunction

  initial begin
    string label[3];
    int code[3];
    label = '{"low", "nominal", "high"};
    code  = '{0, 256, 511};
    step  = lookup("model_step_s");
    for (int s = 0; s < 3; s++) begin
      supply[s] = lookup($sformatf("supply_%s_v", label[s]));
      for (int c = 0; c < 3; c++) begin
        vref_at[s][c] = lookup($sformatf("dac_%s_code%0d_vref_v", label[s], code[c]));
        vreg_at[s][c] = lookup($sformatf("regulator_%s_code%0d_vreg_v", label[s], code[c]));
      end
    end
    window_low   = vreg_at[1][0];
    window_high  = vreg_at[1][2];
    damping_low  = damping(lookup("regulator_low_peaking_db"));
    damping_high = damping(lookup("regulator_high_peaking_db"));
    omega_low    = natural(lookup("regulator_low_bandwidth_hz"), damping_low);
    omega_high   = natural(lookup("regulator_high_bandwidth_hz"), damping_high);
    second_order = lookup("regulator_low_peaking_db") > 0.01 || lookup("regulator_high_peaking_db") > 0.01;
    if (!second_order) begin
      omega_low  = 2.0 * 3.14159265358979 * lookup("regulator_low_bandwidth_hz");
      omega_high = 2.0 * 3.14159265358979 * lookup("regulator_high_bandwidth_hz");
    end
    vreg  = 0.0;
    slope = 0.0;
  end

  // VREG's static target from VREF at this supply, through the measured points.
  function automatic real target_at(input real reference, input int s);
    return interpolate3(reference, vref_at[s][0], vref_at[s][1], vref_at[s][2],
                        vreg_at[s][0], vreg_at[s][1], vreg_at[s][2]);
  endfunction

  // At rest at a given VREG.
  task automatic preset(input real value);
    vreg  = value;
    slope = 0.0;
  endtask

  real target, share, omega, zeta, next_slope;
  always @(posedge tick) begin
    target = enable ? interpolate3(vdd, supply[0], supply[1], supply[2],
                                   target_at(vref, 0), target_at(vref, 1), target_at(vref, 2)) : 0.0;
    if (target > vdd) target = vdd;
    if (target < 0.0) target = 0.0;

    // Bandwidth and damping by VREG across the window, held at its ends.
    share = (vreg - window_low) / (window_high - window_low);
    share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
    omega = omega_low + share * (omega_high - omega_low);
    zeta  = damping_low + share * (damping_high - damping_low);

    if (second_order) begin
      // VREG'' = omega^2 (target - VREG) - 2 zeta omega VREG'
      next_slope = slope + step * (omega * omega * (target - vreg) - 2.0 * zeta * omega * slope);
      slope <= next_slope;
      vreg  <= vreg + step * next_slope;
    end else
      // VREG' = omega (target - VREG)
      vreg <= vreg + (target - vreg) * (1.0 - $exp(-step * omega));
  end

endmodule
