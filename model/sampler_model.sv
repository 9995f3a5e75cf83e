// bb_sampler: DIV's level at the REF rise, shifted by the sampler's time offset; held until the next.
`timescale 1ps / 1fs

module sampler_model (
    input  logic ref_clock,
    input  logic div,
    output logic bb          // 1 when DIV leads REF
);
  import model_parameters::*;
  import model_noise::*;

  real offset;     // s; BB flips where DIV's rise less REF's rise equals it
  real jitter;     // s rms, input-referred, drawn at each decision
  longint unsigned seed;
  gaussian_stream  noise;
  real last_edge;  // s, the last DIV edge
  logic previous;  // DIV before that edge

  initial begin
    offset    = lookup("sampler_offset_s");
    last_edge = -1.0;
    previous    = 1'b0;
    bb        = 1'b0;
    seed      = noise_seed();
    jitter    = seed != 0 ? lookup("noise_sampler_jitter_s") : 0.0;
    if (jitter < 0.0) $fatal(1, "model: noise_sampler_jitter_s is negative");
    noise     = new(seed, SAMPLER_STREAM);
  end

  // Both edges named: Verilator 5.046 takes always @(div) as combinational logic and drops the time.
  // $realtime / 1e12: Verilator 5.046 cuts $realtime to whole ps when it is multiplied.
  always @(posedge div or negedge div) begin
    last_edge = $realtime / 1e12;
    previous    = !div;
  end

  // BB = DIV(t_REF + offset + n), n ~ N(0, jitter^2) at each decision: a negative sum reads DIV from before
  // its latest edge.
  real now, delay;
  always @(posedge ref_clock) begin
    now = $realtime / 1e12;
    delay = offset + (jitter > 0.0 ? jitter * noise.next() : 0.0);
    if (delay > 0.0) begin
      #(delay * 1e12);
      bb = div;
    end else
      bb = (now + delay < last_edge) ? previous : div;
  end

endmodule
