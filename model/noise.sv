// Seeded Gaussian numbers for the model's noise sources: xorshift64* and Box-Muller.
`timescale 1ps / 1fs

package model_noise;

  // STREAMS
  // Every source draws from its own stream, so a source's numbers do not depend on how often the others draw.
  localparam int RING_STREAM      = 1;
  localparam int SAMPLER_STREAM   = 2;
  localparam int REFERENCE_STREAM = 3;

  // The run's seed from +noise_seed=N, or 0 without it: the model is then noiseless. Verilator folded this
  // call to 0 when it stood inside a constructor's arguments, so callers keep the seed in a variable first.
  function automatic longint unsigned noise_seed();
    string  text;
    longint value;
    if (!$value$plusargs("noise_seed=%s", text)) return 0;
    if ($sscanf(text, "%d", value) != 1 || value <= 0 || $sformatf("%0d", value) != text)
      $fatal(1, "model: +noise_seed must be a positive whole number, found %s", text);
    return value;
  endfunction

  class gaussian_stream;
    longint unsigned state;

    // splitmix64 of the seed and the stream's number gives a nonzero xorshift state.
    function new(input longint unsigned seed, input int stream);
      longint unsigned z;
      z = seed + 64'h9E3779B97F4A7C15 * longint'(stream);
      z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
      z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
      z = z ^ (z >> 31);
      state = z == 0 ? 64'h1 : z;
    endfunction

    // xorshift64*: uniform on (0, 1) from the top 53 bits, never 0 or 1.
    function real uniform();
      longint unsigned scrambled;
      state = state ^ (state >> 12);
      state = state ^ (state << 25);
      state = state ^ (state >> 27);
      scrambled = state * 64'h2545F4914F6CDD1D;
      return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, cosine branch: zero mean, unit variance.
    function real next();
      real first, second;
      first  = uniform();
      second = uniform();
      return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction
  endclass

endpackage
