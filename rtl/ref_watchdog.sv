// REF watchdog: flags a REF cycle missing, as more DIV8 edges between REF marks than one REF cycle holds.
`timescale 1ps / 1ps

module ref_watchdog #(
    parameter int GAP_EDGES = 3  // DIV8 falling edges with no REF mark that flag a gap; 2 a REF cycle at lock
) (
    input  logic refclk,
    input  logic rst_n,
    input  logic div8,
    output logic missing  // one REF cycle high, a few cycles after the gap
);

  // REF DOMAIN: MARK
  // The mark turns at every REF falling edge.
  logic mark;

  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) mark <= 1'b0;
    else        mark <= ~mark;

  // DIV8 DOMAIN: GAP COUNTER
  // Read on DIV8 falling edges, which at lock fall a quarter REF period from REF's edges, away from the mark's turn.
  logic [2:0] seen;   // two synchroniser stages and the last value
  logic [2:0] since;  // DIV8 falling edges since the mark last turned, held at 7
  logic       gap;    // turns once for each gap

  always_ff @(negedge div8 or negedge rst_n)
    if (!rst_n) begin
      seen  <= 3'd0;
      since <= 3'd0;
      gap   <= 1'b0;
    end else begin
      seen <= {seen[1:0], mark};
      if (seen[2] != seen[1]) since <= 3'd0;
      else if (since != 3'd7) begin
        since <= since + 3'd1;
        if (since + 3'd1 == 3'(GAP_EDGES)) gap <= ~gap;
      end
    end

  // REF DOMAIN: SYNCHRONISER
  logic [2:0] back;

  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) back <= 3'd0;
    else        back <= {back[1:0], gap};

  assign missing = back[2] != back[1];

  // PARAMETER RANGE
  if (GAP_EDGES < 3 || GAP_EDGES > 7) begin : gap_range
    $error("ref_watchdog GAP_EDGES out of range");
  end

endmodule
