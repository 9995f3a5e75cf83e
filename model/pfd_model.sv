// pfd: tri-state detector; both outputs clear a reset delay after both are set.
`timescale 1ps / 1fs

module pfd_model (
    input  logic ref_clock,
    input  logic div,
    output logic up,
    output logic down
);
  import model_parameters::*;

  real reset_delay;
  initial begin
    reset_delay = lookup("pfd_reset_s");
    up   = 1'b0;
    down = 1'b0;
  end

  task automatic clear;
    up   = 1'b0;
    down = 1'b0;
  endtask

  always @(posedge ref_clock) up = 1'b1;
  always @(posedge div) down = 1'b1;
  always @(posedge (up && down)) begin
    #(reset_delay * 1e12);
    up   = 1'b0;
    down = 1'b0;
  end

endmodule
