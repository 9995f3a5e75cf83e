// Draws of the model's noise sources, one part a run, chosen by +part=NAME.
`timescale 1ps / 1fs

module noise_tb;
  import model_parameters::*;
  import model_noise::*;

  // SETTINGS
  // +part=gaussian +draws=N      first values of stream 1, then mean, variance and fourth moment of N draws
  // +part=walk +steps=N          the ring's phase at every step, band 4 at mid-window
  // +part=sampler +lead_s=D      share of decisions with BB high, DIV rising D after each REF rise
  string part;
  int    draws, steps;
  real   lead;

  // RING
  logic       tick = 1'b0;
  real        vreg, vfine, frequency, phase;
  ring_model  ring (.tick(tick), .band_lines(7'b1110000), .vreg(vreg), .vfine(vfine), .frequency(frequency),
                    .phase(phase));

  // SAMPLER
  logic         ref_clock = 1'b0, div = 1'b0, bb;
  sampler_model sampler (.ref_clock(ref_clock), .div(div), .bb(bb));

  task automatic gaussian_part();
    longint unsigned seed;
    gaussian_stream  stream;
    real value, sum, squares, fourth;
    seed = noise_seed();
    stream = new(seed, 1);
    for (int k = 0; k < 4; k++) $display("first %0d %.17g", k, stream.next());
    sum = 0.0;
    squares = 0.0;
    fourth = 0.0;
    for (int k = 0; k < draws; k++) begin
      value = stream.next();
      sum += value;
      squares += value * value;
      fourth += value * value * value * value;
    end
    $display("moments %.9g %.9g %.9g", sum / draws, squares / draws, fourth / draws);
  endtask

  task automatic walk_part();
    real step;
    step  = lookup("model_step_s");
    vreg  = lookup("ring_vreg1_v");
    vfine = lookup("ring_vfine_v");
    for (int k = 0; k < steps; k++) begin
      #(step * 0.5e12) tick = 1'b1;
      #(step * 0.5e12) tick = 1'b0;
      $display("phase %.17g %.17g", phase, frequency);
    end
  endtask

  // REF every 4 ns, DIV rising lead after it (before it when lead is negative).
  task automatic sampler_part();
    int high = 0;
    for (int k = 0; k < draws; k++) begin
      fork
        #2000 ref_clock = 1'b1;
        #(2000 + lead * 1e12) div = 1'b1;
      join
      #1000 ref_clock = 1'b0;
      high += bb;
      #1000 div = 1'b0;
    end
    $display("high %0d of %0d", high, draws);
  endtask

  initial begin
    if (!$value$plusargs("part=%s", part)) $fatal(1, "noise_tb: no +part=NAME");
    if (!$value$plusargs("draws=%d", draws)) draws = 0;
    if (!$value$plusargs("steps=%d", steps)) steps = 0;
    if (!$value$plusargs("lead_s=%f", lead)) lead = 0.0;
    if      (part == "gaussian") gaussian_part();
    else if (part == "walk")     walk_part();
    else if (part == "sampler")  sampler_part();
    else $fatal(1, "noise_tb: unknown part %s", part);
    $display("done");
    $finish;
  end

endmodule
