// DIV8 rising edges counted over a window of REF cycles, the window carried into the DIV8 domain.
`timescale 1ps / 1ps

module freq_count #(
    parameter int SHORT_CYCLES = 32,  // trial window, 1.6% a count
    parameter int LONG_CYCLES  = 64,  // end-code check window, 0.8% a count
    parameter int DRAIN_CYCLES = 8    // window end to read-back
) (
    input  logic       refclk,
    input  logic       rst_n,        // asynchronous assert, released on a REF falling edge
    input  logic       div8,
    input  logic       start,        // opens a window when idle
    input  logic       long_window,
    input  logic       continuous,   // windows back to back while high
    output logic       busy,
    output logic       done,         // count valid, one cycle
    output logic [9:0] count
);

  // The DIV8 side captures its count on the third DIV8 edge after a boundary. At the ring's lowest
  // frequency at ss, 0.96 GHz (bench blocks, range_low), three edges take 7.0 cycles of a 281.25 MHz
  // reference; 8 cycles cover them down to 0.84 GHz. A capture later than the read-back leaves the
  // count of an earlier boundary in the held register, which the read would take for this window's.
  localparam int TIMER_TOP = LONG_CYCLES > SHORT_CYCLES ? LONG_CYCLES : SHORT_CYCLES;

  // REF DOMAIN: WINDOW MARKER
  // The marker toggles at each window boundary: opening, closing, and between windows back to back.
  logic       marker;
  logic       open, long_open, ended, clear_n;
  logic [7:0] timer;
  logic [3:0] since;  // REF cycles since the last boundary, held at DRAIN_CYCLES + 2
  logic       boundary;
  logic [9:0] held;

  assign boundary = open ? timer == 8'((long_open ? LONG_CYCLES : SHORT_CYCLES) - 1) : start;
  assign busy     = open || (ended && since <= 4'(DRAIN_CYCLES));

  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      marker    <= 1'b0;
      open      <= 1'b0;
      long_open <= 1'b0;
      ended     <= 1'b0;
      timer     <= 8'd0;
      since     <= 4'(DRAIN_CYCLES + 2);
      clear_n   <= 1'b1;
      done      <= 1'b0;
      count     <= 10'd0;
    end else begin
      timer <= open && !boundary ? timer + 8'd1 : 8'd0;

      if (boundary) begin
        marker <= ~marker;
        since  <= 4'd0;
        ended  <= open;
        open   <= !open || continuous;
        if (!open) long_open <= long_window;
      end else if (since != 4'(DRAIN_CYCLES + 2))
        since <= since + 4'd1;

      // Read-back DRAIN_CYCLES after a closing boundary, then clear the held count for the next window.
      done    <= !boundary && ended && since == 4'(DRAIN_CYCLES - 1);
      clear_n <= !(!boundary && since == 4'(DRAIN_CYCLES));
      if (!boundary && ended && since == 4'(DRAIN_CYCLES - 1)) count <= held;
    end

  // DIV8 DOMAIN: SYNCHRONISER AND COUNTER
  // The held count is cleared from the REF side after each read-back, so a stopped DIV8 reads 0
  // and never a stale count. The clear falls while the counter holds, far from its next capture.
  logic       sync_first, sync_second, sync_last;
  logic [9:0] running;
  logic       held_reset_n;

  assign held_reset_n = rst_n && clear_n;

  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
      sync_last   <= 1'b0;
      running     <= 10'd0;
    end else begin
      sync_first  <= marker;
      sync_second <= sync_first;
      sync_last   <= sync_second;
      if (sync_second != sync_last) running <= 10'd1;
      else if (running != 10'h3FF)  running <= running + 10'd1;
    end

  always_ff @(posedge div8 or negedge held_reset_n)
    if (!held_reset_n)                held <= 10'd0;
    else if (sync_second != sync_last) held <= running;

  // PARAMETER RANGES
  if (DRAIN_CYCLES < 2 || DRAIN_CYCLES > 12) begin : drain_range
    $error("DRAIN_CYCLES outside 2..12");
  end
  if (TIMER_TOP > 255 || SHORT_CYCLES < DRAIN_CYCLES + 2) begin : window_range
    $error("window lengths outside DRAIN_CYCLES + 2..255");
  end

endmodule
