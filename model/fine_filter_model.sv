// VFINE network: Cr on VFINE, Rp to VBIAS, and VBIAS's source resistance and decap.
`timescale 1ps / 1fs

module fine_filter_model (
    input  logic tick,
    input  real  current,   // pump current into VFINE, A
    input  real  source,    // VBIAS's open-circuit source, V
    output real  vfine,
    output real  vbias
);
  import model_parameters::*;

  // Cr dVFINE/dt = i + (VBIAS - VFINE)/Rp
  // Cb dVBIAS/dt = (Vs - VBIAS)/Rb + (VFINE - VBIAS)/Rp
  // integrated by the trapezoidal rule, x' = A x + B u with x = (VFINE, VBIAS), u = (i, Vs).
  real step, rp, cr, rb, cb;
  real a[2][2], m[2][2], n[2][2], determinant;

  initial begin
    step = lookup("model_step_s");
    rp   = lookup("pump_rp_ohm");
    cr   = lookup("pump_cr_f");
    rb   = lookup("bias_source_ohm");
    cb   = lookup("bias_decap_f");
    a[0][0] = -1.0 / (rp * cr);
    a[0][1] =  1.0 / (rp * cr);
    a[1][0] =  1.0 / (rp * cb);
    a[1][1] = -1.0 / (rp * cb) - 1.0 / (rb * cb);
    // m = (I - A h/2)^-1, n = I + A h/2
    determinant = (1.0 - a[0][0] * step / 2) * (1.0 - a[1][1] * step / 2) - a[0][1] * a[1][0] * step * step / 4;
    m[0][0] = (1.0 - a[1][1] * step / 2) / determinant;
    m[0][1] = (a[0][1] * step / 2) / determinant;
    m[1][0] = (a[1][0] * step / 2) / determinant;
    m[1][1] = (1.0 - a[0][0] * step / 2) / determinant;
    n[0][0] = 1.0 + a[0][0] * step / 2;
    n[0][1] = a[0][1] * step / 2;
    n[1][0] = a[1][0] * step / 2;
    n[1][1] = 1.0 + a[1][1] * step / 2;
    vfine = 0.0;
    vbias = 0.0;
  end

  // Start at rest at a given VFINE and VBIAS source.
  task automatic preset(input real fine, input real bias);
    vfine = fine;
    vbias = bias;
  endtask

  real right0, right1;
  always @(posedge tick) begin
    right0 = n[0][0] * vfine + n[0][1] * vbias + step * current / cr;
    right1 = n[1][0] * vfine + n[1][1] * vbias + step * source / (rb * cb);
    vfine <= m[0][0] * right0 + m[0][1] * right1;
    vbias <= m[1][0] * right0 + m[1][1] * right1;
  end

endmodule
