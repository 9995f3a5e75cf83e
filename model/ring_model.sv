// vco_ring: frequency against band, VREG and VFINE, and the ring's phase in cycles.
`timescale 1ps / 1fs

module ring_model (
    input  logic       tick,
    input  logic [6:0] band_lines,   // line k high switches capacitor k in
    input  real        vreg,
    input  real        vfine,
    output real        frequency,    // Hz
    output real        phase         // cycles
);
  import model_parameters::*;
  import model_noise::*;

  real step, vreg_point[3], vfine_point, hz[8][3], kf[8];
  real offset;   // fractional frequency offset; a preset run sets it to start at a measured offset
  real walk;     // s^2/s: white FM, the timing variance each second of running adds

  longint unsigned seed;
  gaussian_stream  noise;

  initial begin
    step        = lookup("model_step_s");
    vfine_point = lookup("ring_vfine_v");
    for (int p = 0; p < 3; p++) vreg_point[p] = lookup($sformatf("ring_vreg%0d_v", p));
    for (int b = 0; b < 8; b++) begin
      for (int p = 0; p < 3; p++) hz[b][p] = 1e9 * lookup($sformatf("ring_band%0d_ghz%0d", b, p));
      kf[b] = 1e9 * lookup($sformatf("ring_band%0d_kf_ghz_per_v", b));
    end
    offset    = 0.0;
    phase     = 0.0;
    frequency = 0.0;
    seed      = noise_seed();
    walk      = seed != 0 ? lookup("noise_ring_walk_s2_per_s") : 0.0;
    if (walk < 0.0) $fatal(1, "model: noise_ring_walk_s2_per_s is negative");
    noise     = new(seed, RING_STREAM);
  end

  // Band b drives lines b..6 high, so the band is the count of low lines.
  function automatic int band_of(input logic [6:0] lines);
    int count = 0;
    for (int k = 0; k < 7; k++) count += lines[k] ? 0 : 1;
    return count;
  endfunction

  // f = f_b(VREG) (1 - Kf_b / f_b(mid) (VFINE - VBIAS)) (1 + offset)
  // f_b(VREG) runs through the band's three measured points; Kf is taken as a fixed share of the
  // frequency per volt, as the fine capacitors are a fixed share of each node's load.
  function automatic real frequency_of(input int b, input real supply, input real fine);
    real coarse, value;
    coarse = interpolate3(supply, vreg_point[0], vreg_point[1], vreg_point[2], hz[b][0], hz[b][1], hz[b][2]);
    value  = coarse * (1.0 - kf[b] / hz[b][1] * (fine - vfine_point)) * (1.0 + offset);
    return value > 0.0 ? value : 0.0;
  endfunction

  // Set the offset so the ring runs at target_hz at its present inputs.
  task automatic calibrate(input real target_hz);
    offset = 0.0;
    offset = target_hz / frequency_of(band_of(band_lines), vreg, vfine) - 1.0;
    frequency = target_hz;
  endtask

  // Place the phase so the divided edge at phase 0 comes after delay seconds. The phase stands for
  // the last tick, so the time since that tick is counted in.
  // $realtime / 1e12: Verilator 5.046 cuts $realtime to whole ps when it is multiplied.
  real tick_time = 0.0;
  task automatic place(input real delay);
    phase = -frequency * (delay + $realtime / 1e12 - tick_time);
  endtask

  // phase(k+1) = phase(k) + (f(k) + f(k+1)) h / 2 - f(k+1) dt(k), with dt(k) ~ N(0, walk h) the step's timing
  // increment: a late edge is a lagging phase.
  real next, increment;
  always @(posedge tick) begin
    tick_time = $realtime / 1e12;
    next = frequency_of(band_of(band_lines), vreg, vfine);
    increment = walk > 0.0 ? $sqrt(walk * step) * noise.next() : 0.0;
    frequency <= next;
    phase     <= phase + 0.5 * (frequency + next) * step - next * increment;
  end

endmodule
