// Stand-in for the controller top, with its ports, until the controller RTL is merged.
`timescale 1ps / 1ps

module rivclk_ctrl (
    input  logic        REFCLK,
    input  logic        RST_N,
    input  logic        BB,
    input  logic        DIV8,
    output logic        BIAS_EN,
    output logic        PUMP_EN,
    output logic [1:0]  TRIM,
    output logic [6:0]  BAND,
    output logic [30:0] THERM,
    output logic [3:0]  BIN,
    output logic        LOCK,
    output logic        CAL_FAIL,
    input  logic [3:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    input  logic        REG_WE,
    output logic [15:0] REG_RDATA
);

  localparam int START_CYCLES  = 144;
  localparam int BAND_SETTLE   = 8;
  localparam int BAND_COUNT    = 32;   // REF cycles; two DIV8 edges a cycle at lock
  localparam int CHECK_COUNT   = 64;
  localparam int CHECK_RESERVE = 2;    // counts of 0.8%
  localparam int COARSE_SETTLE = 32;
  localparam int COARSE_COUNT  = 32;
  localparam int READ_DELAY    = 4;    // window close to a stable count
  localparam int LOCK_WINDOW   = 128;
  localparam int EQUAL_BITS    = 1024;

  // BAND TO TRIM
  function automatic logic [1:0] trim_of(input logic [2:0] b);
    case (b)
      3'd0, 3'd1: return 2'd3;
      3'd2, 3'd3: return 2'd2;
      3'd4, 3'd5: return 2'd1;
      default:    return 2'd0;
    endcase
  endfunction

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       rst_n;
  always_ff @(negedge REFCLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  assign rst_n = reset_sync[1];

  // FREQUENCY COUNTER
  // Counts DIV8 rises while the REF-domain window, carried by two flops into the DIV8 domain, is open.
  logic       window;
  logic [2:0] window_sync;
  logic [9:0] count;
  always_ff @(posedge DIV8 or negedge rst_n)
    if (!rst_n) begin
      window_sync <= 3'b000;
      count       <= 10'd0;
    end else begin
      window_sync <= {window_sync[1:0], window};
      if (window_sync[1] && !window_sync[2]) count <= 10'd1;
      else if (window_sync[1])               count <= count + 10'd1;
    end

  // REGISTERS
  logic       override, trim_override;
  logic [2:0] band_register;
  logic [8:0] code_register;
  logic [1:0] trim_register;
  always_ff @(negedge REFCLK or negedge rst_n)
    if (!rst_n) begin
      override      <= 1'b0;
      trim_override <= 1'b0;
      band_register <= 3'd4;
      code_register <= 9'd256;
      trim_register <= 2'd1;
    end else if (REG_WE)
      case (REG_ADDR)
        4'd0: {trim_override, override} <= REG_WDATA[1:0];
        4'd1: band_register <= REG_WDATA[2:0];
        4'd2: code_register <= REG_WDATA[8:0];
        4'd3: trim_register <= REG_WDATA[1:0];
        default: ;
      endcase

  // SEQUENCER
  typedef enum logic [2:0] {START, BAND_SEARCH, BAND_CHECK, BAND_FLOOR, COARSE, TRACK, FAILED} state_t;
  state_t      state;
  logic [10:0] timer;
  logic [1:0]  bit_index;
  logic [2:0]  band, band_try;
  logic [8:0]  code_result, code_try;
  logic        load;
  logic [1:0]  gear;
  logic [15:0] code;
  logic [8:0]  dac_code;
  logic        rail;
  logic [3:0]  changes;
  logic        bb_last;

  // One trial: settle, open the window, read the count READ_DELAY cycles after it closes.
  function automatic logic trial_done(input logic [10:0] t, input int settle, input int length);
    return t == 11'(settle + length + READ_DELAY);
  endfunction

  always_comb begin
    window = 1'b0;
    case (state)
      BAND_SEARCH: window = timer >= BAND_SETTLE && timer < BAND_SETTLE + BAND_COUNT;
      BAND_CHECK,
      BAND_FLOOR:  window = timer >= BAND_SETTLE && timer < BAND_SETTLE + CHECK_COUNT;
      COARSE:      window = timer >= COARSE_SETTLE && timer < COARSE_SETTLE + COARSE_COUNT;
      TRACK:       window = gear == 2'd2 && timer < LOCK_WINDOW;
      default:     window = 1'b0;
    endcase
  end

  assign band_try = band | 3'(1 << bit_index);
  assign code_try = code_result | 9'(1 << (5 + bit_index)) | 9'd16;

  // LOCK DETECTOR STATE
  logic [8:0]  lock_code;
  logic        lock_code_ok;
  logic [3:0]  lock_changes;
  logic [10:0] equal_bits;

  always_ff @(negedge REFCLK or negedge rst_n)
    if (!rst_n) begin
      state        <= START;
      timer        <= '0;
      bit_index    <= 2'd2;
      band         <= 3'd0;
      code_result  <= 9'd0;
      load         <= 1'b0;
      gear         <= 2'd3;
      PUMP_EN      <= 1'b0;
      LOCK         <= 1'b0;
      CAL_FAIL     <= 1'b0;
      changes      <= '0;
      bb_last      <= 1'b0;
      lock_code    <= '0;
      lock_code_ok <= 1'b0;
      lock_changes <= '0;
      equal_bits   <= '0;
    end else begin
      timer   <= timer + 11'd1;
      load    <= 1'b0;
      bb_last <= BB;
      if (override && state != TRACK && state != FAILED) begin
        state   <= TRACK;
        band    <= band_register;
        load    <= 1'b1;
        gear    <= 2'd2;
        PUMP_EN <= 1'b1;
        timer   <= '0;
      end else
        case (state)
          START:
            if (timer == 11'(START_CYCLES - 1)) begin
              state <= BAND_SEARCH;
              band  <= 3'd0;
              timer <= '0;
            end
          // Largest band not above the target at code 256.
          BAND_SEARCH:
            if (trial_done(timer, BAND_SETTLE, BAND_COUNT)) begin
              if (count <= 10'(2 * BAND_COUNT)) band <= band_try;
              timer <= '0;
              if (bit_index == 2'd0) begin
                state <= BAND_CHECK;
                load  <= 1'b1;
              end else
                bit_index <= bit_index - 2'd1;
            end
          // The band must reach the target with a reserve at code 511, or the next band is taken.
          BAND_CHECK:
            if (trial_done(timer, BAND_SETTLE, CHECK_COUNT)) begin
              timer <= '0;
              load  <= 1'b1;
              if (count >= 10'(2 * CHECK_COUNT + CHECK_RESERVE)) begin
                if (band == 3'd0) state <= BAND_FLOOR;
                else              state <= COARSE;
              end
              else if (band == 3'd7) begin
                state    <= FAILED;
                CAL_FAIL <= 1'b1;
              end else begin
                band  <= band + 3'd1;
                state <= COARSE;
              end
              bit_index   <= 2'd3;
              code_result <= 9'd0;
            end
          // Band 0 must come below the target at code 0.
          BAND_FLOOR:
            if (trial_done(timer, BAND_SETTLE, CHECK_COUNT)) begin
              timer <= '0;
              load  <= 1'b1;
              if (count > 10'(2 * CHECK_COUNT)) begin
                state    <= FAILED;
                CAL_FAIL <= 1'b1;
              end else
                state <= COARSE;
            end
          // Top four code bits by count.
          COARSE:
            if (trial_done(timer, COARSE_SETTLE, COARSE_COUNT)) begin
              timer <= '0;
              load  <= 1'b1;
              if (count <= 10'(2 * COARSE_COUNT)) code_result <= code_try & 9'h1E0;
              if (bit_index == 2'd0) begin
                state   <= TRACK;
                gear    <= 2'd0;
                PUMP_EN <= 1'b1;
                changes <= '0;
              end else
                bit_index <= bit_index - 2'd1;
            end
          // Bang-bang tracking through the gears, lock detection in the last.
          TRACK: begin
            if (BB != bb_last && changes != 4'hF) changes <= changes + 4'd1;
            if (gear == 2'd0 && (changes >= 4'd2 || timer == 11'd255)) begin
              gear    <= 2'd1;
              changes <= '0;
              timer   <= '0;
            end else if (gear == 2'd1 && (changes >= 4'd4 || timer == 11'd255)) begin
              gear  <= 2'd2;
              timer <= '0;
            end
            if (rail) begin
              state    <= FAILED;
              CAL_FAIL <= 1'b1;
              LOCK     <= 1'b0;
            end
          end
          default: ;
        endcase

      // LOCK DETECTOR
      // Over a window of 128 cycles: no slip, the integer code within +-2 LSB, two sign changes.
      if (state == TRACK && gear == 2'd2) begin
        equal_bits <= (BB == bb_last) ? (equal_bits == 11'(EQUAL_BITS) ? equal_bits : equal_bits + 11'd1) : '0;
        if (timer == 11'd0) begin
          lock_code    <= code[15:7];
          lock_code_ok <= 1'b1;
          lock_changes <= '0;
        end else if (timer < 11'(LOCK_WINDOW)) begin
          if (code[15:7] > lock_code + 9'd2 || code[15:7] + 9'd2 < lock_code) lock_code_ok <= 1'b0;
          if (BB != bb_last && lock_changes != 4'hF) lock_changes <= lock_changes + 4'd1;
        end else if (timer == 11'(LOCK_WINDOW + READ_DELAY)) begin
          timer <= '0;
          if (count + 10'd1 < 10'(2 * LOCK_WINDOW) || count > 10'(2 * LOCK_WINDOW + 1)) LOCK <= 1'b0;
          else if (lock_code_ok && lock_changes >= 4'd2) LOCK <= 1'b1;
        end
        if (equal_bits == 11'(EQUAL_BITS)) LOCK <= 1'b0;
      end
    end

  // INTEGRATOR
  logic [8:0] preset;
  always_comb
    case (state)
      BAND_SEARCH: preset = 9'd256;
      BAND_CHECK:  preset = 9'd511;
      BAND_FLOOR:  preset = 9'd0;
      COARSE:      preset = code_try;
      TRACK:       preset = override ? code_register : code_result | 9'd16;
      default:     preset = 9'd256;
    endcase

  integrator #(
      .RESET_CODE(9'd256)
  ) integral (
      .refclk     (REFCLK),
      .rst_n      (rst_n),
      .bb         (BB),
      .gear       (state == TRACK ? gear : 2'd3),
      .preset_load(load || (state != TRACK && timer == 11'd0)),
      .preset_code(preset),
      .code       (code),
      .dac_code   (dac_code),
      .therm      (THERM),
      .bin        (BIN),
      .rail       (rail)
  );

  // OUTPUTS
  logic [2:0] band_out;
  assign BIAS_EN   = rst_n;
  assign band_out  = state == START ? 3'd4 : state == BAND_SEARCH ? band_try : band;
  assign BAND      = 7'(7'h7F << band_out);
  assign TRIM      = trim_override ? trim_register : trim_of(band_out);
  assign REG_RDATA = REG_ADDR == 4'd4 ? {CAL_FAIL, LOCK, 3'd0, band_out, code[15:7]} : 16'd0;

endmodule
