// Lock detector: no slip or REF gap, code within a band and bang-bang sign changes over a detection window.
`timescale 1ps / 1ps

module lock_detect #(
    parameter int DETECT_CYCLES = 128,
    parameter int WANDER_LSB    = 2,     // integer code within this of the window's first code
    parameter int MIN_CHANGES   = 2,     // BB sign changes in a window
    parameter int EQUAL_BITS    = 1024,  // equal BB bits in a row that lose lock
    parameter int SLIP_EDGES    = 64     // DIV8 edges in a slip window at lock, twice its REF cycles
) (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       enable,      // low clears the detector
    input  logic       bb,
    input  logic [8:0] code,        // integer part of the integrator's code
    input  logic       rail,
    input  logic       gap,         // a REF cycle went missing
    input  logic       count_done,  // a slip window closed
    input  logic [9:0] count,
    output logic       lock,
    output logic       stuck        // EQUAL_BITS equal BB bits in a row, this cycle
);

  // A slip is a window count two or more away from twice its REF cycles.
  logic slip, change, wander, enough_changes, window_end, loss;

  logic [7:0]  timer;
  logic [8:0]  first_code;
  logic [1:0]  changes;      // held at 3
  logic [10:0] equal_run;    // held at EQUAL_BITS
  logic        last_bb, have_bb;

  // A missing REF edge counts as a slip: the loop takes the lost cycle back within a slip window, so
  // the window's count alone does not show it.
  assign slip = gap || count_done && (count >= 10'(SLIP_EDGES + 2) || count + 10'd2 <= 10'(SLIP_EDGES));

  assign change         = have_bb && bb != last_bb;
  assign wander         = timer != 8'd0 && ({1'b0, code} > {1'b0, first_code} + 10'(WANDER_LSB)
                                          || {1'b0, code} + 10'(WANDER_LSB) < {1'b0, first_code});
  assign enough_changes = changes + 2'(change && changes != 2'd3) >= 2'(MIN_CHANGES);
  assign window_end     = timer == 8'(DETECT_CYCLES - 1);
  assign stuck          = enable && equal_run == 11'(EQUAL_BITS - 1) && have_bb && !change;
  assign loss           = slip || rail || stuck;

  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      lock       <= 1'b0;
      timer      <= 8'd0;
      first_code <= 9'd0;
      changes    <= 2'd0;
      equal_run  <= 11'd0;
      last_bb    <= 1'b0;
      have_bb    <= 1'b0;
    end else if (!enable) begin
      lock      <= 1'b0;
      timer     <= 8'd0;
      changes   <= 2'd0;
      equal_run <= 11'd0;
      have_bb   <= 1'b0;
    end else begin
      last_bb <= bb;
      have_bb <= 1'b1;

      // EQUAL BITS IN A ROW
      if (!have_bb || change)                  equal_run <= 11'd1;
      else if (equal_run != 11'(EQUAL_BITS))   equal_run <= equal_run + 11'd1;

      if (lock) begin
        // LOSS OF LOCK
        if (loss) begin
          lock    <= 1'b0;
          timer   <= 8'd0;
          changes <= 2'd0;
        end
      end else begin
        // DETECTION WINDOW
        // A slip, a rail or a code outside the band starts the window again at once. The first code is
        // taken again in the window's second cycle: the approach's last load reaches the code one cycle
        // after detection is enabled, and a window held to the code before it restarted 111 cycles late.
        if (timer <= 8'd1) first_code <= code;
        if (slip || rail || wander) begin
          timer      <= 8'd0;
          changes    <= 2'd0;
          first_code <= code;
        end else if (window_end) begin
          lock    <= enough_changes;
          timer   <= 8'd0;
          changes <= 2'd0;
        end else begin
          timer   <= timer + 8'd1;
          changes <= changes + 2'(change && changes != 2'd3);
        end
      end
    end

  // PARAMETER RANGES
  if (DETECT_CYCLES < 2 || DETECT_CYCLES > 256 || MIN_CHANGES > 3 || EQUAL_BITS < 2 || EQUAL_BITS > 2047) begin : window_range
    $error("lock detector parameters out of range");
  end

endmodule
