// divider16: DIV8 and DIV from the ring's phase, each edge placed at its own instant inside the step.
`timescale 1ps / 1fs

module divider_model (
    input  real  phase,       // cycles, updated once a step
    input  real  frequency,   // Hz
    // High from the declaration: set in an initial block, Verilator takes it as a rising edge at time 0.
    output logic div8 = 1'b1, // ring / 8: rises at phase 8k
    output logic div  = 1'b1  // ring / 16: rises at phase 16k
);
  import model_parameters::*;

  real    step;
  longint next;   // index m of the next edge, at phase 4m

  initial begin
    step = lookup("model_step_s");
    next = 1;
  end

  // Start counting from the present phase (after a preset of the ring's phase).
  task automatic align;
    next = longint'($floor(phase / 4.0)) + 1;
    div8 = ((next % 2) + 2) % 2 == 1;
    div  = ((next - 1) % 4 + 4) % 4 < 2;
  endtask

  // The edge at phase 4m is placed where the phase, running on at the present frequency, reaches it.
  real delay;
  always @(phase) begin
    while (frequency > 0.0 && phase + frequency * step >= 4.0 * next) begin
      delay = (4.0 * next - phase) / frequency;
      if (delay < 0.0) delay = 0.0;
      div8 <= #(delay * 1e12) ((next % 2) + 2) % 2 == 0;
      div  <= #(delay * 1e12) ((next % 4) + 4) % 4 < 2;
      next++;
    end
  end

endmodule
