// Band search: binary search at code 256, then a count of the chosen band at the end code it leans to.
`timescale 1ps / 1ps

module band_search #(
    parameter int SETTLE_CYCLES     = 8,    // after a band step
    parameter int END_SETTLE_CYCLES = 56,   // after the step to an end code
    parameter int TARGET_SHORT      = 64,   // DIV8 edges in the trial window at the target
    parameter int TARGET_LONG       = 128,  // DIV8 edges in the end-code window at the target
    parameter int RESERVE           = 2     // end-code window counts kept for drift after lock
) (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cancel,       // back to idle, no done
    input  logic       count_done,
    input  logic [9:0] count,
    output logic       count_start,
    output logic       count_long,   // with count_start
    output logic [2:0] band,
    output logic       code_load,
    output logic [8:0] code_value,
    output logic       done,         // one cycle; band holds the result
    output logic       fail,         // with done: no band reaches the target
    output logic       fail_low,     // with fail: band 0 too fast at code 0, else band 7 short at code 511
    output logic       high          // with done: the target lies above code 256 in the result band
);

  // Trials at code 256 clear a band bit when the band is still fast, so the result is the lowest
  // band counted fast, and the band below it was counted slow. The search leans down: the result
  // is checked at code 0 and stepped down one band if it cannot go slow enough. Band 7 is never a
  // trial: when every trial is slow, band 6 is checked at code 511 and, if short, band 7 at code 511.
  // That extra check falls at the top of the range, where the reference is fastest and the lock
  // time has the most cycles. The reserve is counted at the end codes only; a band one step from a
  // checked band gets its reserve from the band plan's overlap, at least twice the drift plus one count.

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    CHECK_SETTLE,
    CHECK_COUNT
  } state_t;

  typedef enum logic [1:0] {
    CHECK_BOTTOM,  // chosen band at code 0 must stay below the target less the reserve
    CHECK_TOP,     // band 6 at code 511 must reach the target plus the reserve
    CHECK_LAST     // band 7 at code 511, after band 6 fell short
  } check_t;

  localparam logic [8:0] CODE_MIDDLE = 9'd256;
  localparam logic [8:0] CODE_TOP    = 9'd511;
  localparam logic [8:0] CODE_BOTTOM = 9'd0;

  state_t     state;
  check_t     check;
  logic [2:0] result, trial_bit;
  logic [5:0] timer;
  logic       fast, reaches_top, reaches_bottom;
  logic [2:0] kept;

  assign fast           = count >= 10'(TARGET_SHORT);
  assign reaches_top    = count >= 10'(TARGET_LONG + RESERVE);
  assign reaches_bottom = count <= 10'(TARGET_LONG - RESERVE);
  assign kept           = fast ? band : result;

  always_ff @(negedge refclk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      check       <= CHECK_BOTTOM;
      result      <= 3'd7;
      trial_bit   <= 3'd0;
      timer       <= 6'd0;
      band        <= 3'd4;
      code_load   <= 1'b0;
      code_value  <= CODE_MIDDLE;
      count_start <= 1'b0;
      count_long  <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      fail_low    <= 1'b0;
      high        <= 1'b0;
    end else if (cancel) begin
      state       <= IDLE;
      code_load   <= 1'b0;
      count_start <= 1'b0;
      count_long  <= 1'b0;
      done        <= 1'b0;
    end else begin
      code_load   <= 1'b0;
      count_start <= 1'b0;
      count_long  <= 1'b0;
      done        <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            result     <= 3'd7;
            trial_bit  <= 3'b100;
            band       <= 3'd3;
            code_load  <= 1'b1;
            code_value <= CODE_MIDDLE;
            fail       <= 1'b0;
            fail_low   <= 1'b0;
            timer      <= 6'(SETTLE_CYCLES - 1);
            state      <= SETTLE;
          end

        // BINARY SEARCH AT CODE 256
        SETTLE:
          if (timer != 6'd0) timer <= timer - 6'd1;
          else begin
            count_start <= 1'b1;
            state       <= COUNT;
          end

        COUNT:
          if (count_done) begin
            result <= kept;
            if (trial_bit != 3'b001) begin
              trial_bit <= trial_bit >> 1;
              band      <= kept & ~(trial_bit >> 1);
              timer     <= 6'(SETTLE_CYCLES - 1);
              state     <= SETTLE;
            end else begin
              // Leaning down: the kept band was counted fast. Leaning up: every trial was slow.
              if (kept != 3'd7) check <= CHECK_BOTTOM;
              else              check <= CHECK_TOP;
              band       <= kept != 3'd7 ? kept : 3'd6;
              code_load  <= 1'b1;
              code_value <= kept != 3'd7 ? CODE_BOTTOM : CODE_TOP;
              timer      <= 6'(END_SETTLE_CYCLES - 1);
              state      <= CHECK_SETTLE;
            end
          end

        // END-CODE CHECK
        CHECK_SETTLE:
          if (timer != 6'd0) timer <= timer - 6'd1;
          else begin
            count_start <= 1'b1;
            count_long  <= 1'b1;
            state       <= CHECK_COUNT;
          end

        // A band stepped down from one counted fast at code 256 was slow there, so its target lies above
        // code 256, as does band 6's when it reaches at code 511. Band 7 overlaps band 6's top with its
        // low codes.
        CHECK_COUNT:
          if (count_done) begin
            state <= IDLE;
            done  <= 1'b1;
            high  <= check == CHECK_TOP || check == CHECK_BOTTOM && !reaches_bottom;
            case (check)
              CHECK_BOTTOM:
                if (!reaches_bottom) begin
                  if (band == 3'd0) begin
                    fail     <= 1'b1;
                    fail_low <= 1'b1;
                  end else
                    band <= band - 3'd1;
                end
              CHECK_TOP:
                if (!reaches_top) begin
                  band  <= 3'd7;
                  check <= CHECK_LAST;
                  timer <= 6'(SETTLE_CYCLES - 1);
                  state <= CHECK_SETTLE;
                  done  <= 1'b0;
                end
              default:
                if (!reaches_top) fail <= 1'b1;
            endcase
          end

        default: state <= IDLE;
      endcase
    end

  // PARAMETER RANGES
  if (SETTLE_CYCLES < 1 || SETTLE_CYCLES > 64 || END_SETTLE_CYCLES < 1 || END_SETTLE_CYCLES > 64) begin : settle_range
    $error("settle slots outside 1..64");
  end
  if (RESERVE < 0 || RESERVE >= TARGET_LONG) begin : reserve_range
    $error("RESERVE outside 0..TARGET_LONG - 1");
  end

endmodule
