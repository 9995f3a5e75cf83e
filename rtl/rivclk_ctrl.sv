// rivclk controller: start-up sequence, integral path, lock status and register port.
`timescale 1ps / 1ps

module rivclk_ctrl #(
    parameter int RESET_BAND           = 4,    // band and code held in reset
    parameter int RESET_CODE           = 256,
    parameter int START_CYCLES         = 80,   // bias, DAC and regulator start slot
    parameter int BAND_SETTLE_CYCLES   = 4,
    parameter int END_SETTLE_CYCLES    = 56,   // 3.8 regulator time constants at ss (3.0 MHz) at 281.25 MHz
    parameter int COARSE_SETTLE_CYCLES = 24,
    parameter int SHORT_CYCLES         = 32,   // band and coarse trial window, slip window
    parameter int LONG_CYCLES          = 64,   // end-code check window
    parameter int DRAIN_CYCLES         = 8,    // three DIV8 edges down to 0.84 GHz at 281.25 MHz
    parameter int RESERVE              = 2,    // end-code counts kept for drift after lock
    parameter int APPROACH_CYCLES      = 12,   // pump on, code held, before the first walk
    parameter int APPROACH_SKIP        = 1,    // turns of the 1-LSB walk left out of its midpoint
    parameter int LATE_TURN_CYCLES     = 64,   // unless the first comes this many walking cycles late
    parameter int MEDIUM_SKIP          = 1,
    parameter int GEAR_MEDIUM_LIMIT    = 192,
    parameter int TURN_HOLD_CYCLES     = 4,    // a walk's turn counts once BB has held its new value this long
    parameter int TRACK_STEP           = 1,    // 1/1024 LSB a cycle, tracking after LOCK
    parameter int SLEW_AFTER_BITS      = 512,  // equal BB bits in tracking before the slew gear
    parameter int SLEW_STEP            = 40,   // 1/1024 LSB a cycle, 7.3 LSB/us at 187.5 MHz
    parameter int SLEW_LAG_CYCLES      = 22,   // the integral path's lag, 11 to 33 cycles in the model
    parameter int DETECT_CYCLES        = 128
) (
    input  logic        REFCLK,
    input  logic        RST_N,      // asynchronous assert, synchronous release
    input  logic        BB,         // 1 when DIV leads REF, read on the REFCLK falling edge
    input  logic        DIV8,
    output logic        BIAS_EN,
    output logic        PUMP_EN,
    output logic [1:0]  TRIM,
    output logic [6:0]  BAND,       // band b sets lines b..6
    output logic [30:0] THERM,
    output logic [3:0]  BIN,
    output logic        LOCK,
    output logic        CAL_FAIL,
    input  logic [3:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    input  logic        REG_WE,
    output logic [15:0] REG_RDATA
);

  // Every register runs on the REFCLK falling edge, as the integrator does: BB has settled
  // during REF high, and the controls switch half a period away from the sampler.

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(negedge REFCLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // REGISTERS
  logic       preset, restart, band_force, code_force;
  logic [2:0] band_value, band_out;
  logic [8:0] code_value;
  logic [1:0] trim;
  logic [1:0] fail_cause;
  logic [3:0] state_code;
  logic [18:0] code;   // integer [18:10], fraction [9:0]
  logic [9:0] count;
  logic       lock, cal_fail, bias_en, pump_en;

  // TRIM is the register block's own register.
  assign TRIM = trim;

  regs #(
      .RESET_BAND(RESET_BAND)
  ) registers (
      .refclk    (REFCLK),
      .rst_n     (rst_n),
      .addr      (REG_ADDR),
      .wdata     (REG_WDATA),
      .we        (REG_WE),
      .rdata     (REG_RDATA),
      .preset    (preset),
      .restart   (restart),
      .band_force(band_force),
      .band_value(band_value),
      .code_force(code_force),
      .code_value(code_value),
      .band      (band_out),
      .trim      (trim),
      .lock      (LOCK),
      .cal_fail  (CAL_FAIL),
      .bias_en   (BIAS_EN),
      .pump_en   (PUMP_EN),
      .fail_cause(fail_cause),
      .state     (state_code),
      .code      (code[18:3]),
      .count     (count)
  );

  // FREQUENCY COUNTER
  logic count_start, count_long, count_continuous, count_busy, count_done;
  logic band_count_start, sequencer_count_start;

  assign count_start = band_count_start || sequencer_count_start;

  freq_count #(
      .SHORT_CYCLES(SHORT_CYCLES),
      .LONG_CYCLES (LONG_CYCLES),
      .DRAIN_CYCLES(DRAIN_CYCLES)
  ) counter (
      .refclk     (REFCLK),
      .rst_n      (rst_n),
      .div8       (DIV8),
      .start      (count_start),
      .long_window(count_long),
      .continuous (count_continuous),
      .busy       (count_busy),
      .done       (count_done),
      .count      (count)
  );

  // BAND SEARCH
  logic       band_start, band_cancel, band_done, band_fail, band_fail_low, band_high;
  logic       band_code_load;
  logic [2:0] band_found;
  logic [8:0] band_code_value;

  band_search #(
      .SETTLE_CYCLES    (BAND_SETTLE_CYCLES),
      .END_SETTLE_CYCLES(END_SETTLE_CYCLES),
      .TARGET_SHORT     (2 * SHORT_CYCLES),
      .TARGET_LONG      (2 * LONG_CYCLES),
      .RESERVE          (RESERVE)
  ) search (
      .refclk     (REFCLK),
      .rst_n      (rst_n),
      .start      (band_start),
      .cancel     (band_cancel),
      .count_done (count_done),
      .count      (count),
      .count_start(band_count_start),
      .count_long (count_long),
      .band       (band_found),
      .code_load  (band_code_load),
      .code_value (band_code_value),
      .done       (band_done),
      .fail       (band_fail),
      .fail_low   (band_fail_low),
      .high       (band_high)
  );

  // SEQUENCER
  logic [2:0] gear;
  logic       sequencer_load, search_start, search_given, search_high, search_decide, rail, detect_enable;
  logic       level_load, stuck;
  logic [18:0] level_value;
  logic [8:0] sequencer_code;
  logic [2:0] sequencer_band;

  sequencer #(
      .RESET_BAND          (3'(RESET_BAND)),
      .RESET_CODE          (9'(RESET_CODE)),
      .START_CYCLES        (START_CYCLES),
      .COARSE_SETTLE_CYCLES(COARSE_SETTLE_CYCLES),
      .APPROACH_CYCLES     (APPROACH_CYCLES),
      .APPROACH_SKIP       (APPROACH_SKIP),
      .LATE_TURN_CYCLES    (LATE_TURN_CYCLES),
      .MEDIUM_SKIP         (MEDIUM_SKIP),
      .GEAR_MEDIUM_LIMIT   (GEAR_MEDIUM_LIMIT),
      .TURN_HOLD_CYCLES    (TURN_HOLD_CYCLES),
      .SLEW_AFTER_BITS     (SLEW_AFTER_BITS),
      .SLEW_STEP           (SLEW_STEP),
      .SLEW_LAG_CYCLES     (SLEW_LAG_CYCLES)
  ) control (
      .refclk          (REFCLK),
      .rst_n           (rst_n),
      .preset          (preset),
      .restart         (restart),
      .band_force      (band_force),
      .band_value      (band_value),
      .code_force      (code_force),
      .code_value      (code_value),
      .band_start      (band_start),
      .band_cancel     (band_cancel),
      .band_done       (band_done),
      .band_fail       (band_fail),
      .band_fail_low   (band_fail_low),
      .band_found      (band_found),
      .band_high       (band_high),
      .count_start     (sequencer_count_start),
      .count_continuous(count_continuous),
      .count_done      (count_done),
      .gear            (gear),
      .preset_load     (sequencer_load),
      .preset_code     (sequencer_code),
      .search_start    (search_start),
      .search_given    (search_given),
      .search_high     (search_high),
      .search_decide   (search_decide),
      .level_load      (level_load),
      .level_value     (level_value),
      .code            (code),
      .rail            (rail),
      .bb              (BB),
      .detect_enable   (detect_enable),
      .locked          (lock),
      .stuck           (stuck),
      .band            (sequencer_band),
      .bias_en         (bias_en),
      .pump_en         (pump_en),
      .cal_fail        (cal_fail),
      .fail_cause      (fail_cause),
      .state_code      (state_code)
  );

  // INTEGRATOR
  // A forced code holds the integrator at the register's value in every state.
  logic       preset_load;
  logic [8:0] preset_code;
  logic [8:0] dac_code;

  assign preset_load = code_force || sequencer_load || band_code_load;
  assign preset_code = code_force ? code_value : sequencer_load ? sequencer_code : band_code_value;

  integrator #(
      .RESET_CODE  (9'(RESET_CODE)),
      .TARGET_SHORT(2 * SHORT_CYCLES),
      .TRACK_STEP  (TRACK_STEP),
      .SLEW_STEP   (SLEW_STEP)
  ) integral (
      .refclk       (REFCLK),
      .rst_n        (rst_n),
      .bb           (BB),
      .gear         (gear),
      .preset_load  (preset_load),
      .preset_code  (preset_code),
      .search_start (search_start),
      .search_given (search_given),
      .search_high  (search_high),
      .search_decide(search_decide),
      .level_load   (level_load),
      .level_value  (level_value),
      .count        (count),
      .code         (code),
      .dac_code     (dac_code),
      .therm        (THERM),
      .bin          (BIN),
      .rail         (rail)
  );

  // REF WATCHDOG
  logic gap;

  ref_watchdog watchdog (
      .refclk (REFCLK),
      .rst_n  (rst_n),
      .div8   (DIV8),
      .missing(gap)
  );

  // LOCK DETECTOR
  lock_detect #(
      .DETECT_CYCLES(DETECT_CYCLES),
      .SLIP_EDGES   (2 * SHORT_CYCLES)
  ) detector (
      .refclk    (REFCLK),
      .rst_n     (rst_n),
      .enable    (detect_enable),
      .bb        (BB),
      .code      (code[18:10]),
      .rail      (rail),
      .gap       (gap),
      .count_done(count_done),
      .count     (count),
      .lock      (lock),
      .stuck     (stuck)
  );

  // OUTPUT REGISTERS
  assign band_out = band_force ? band_value : sequencer_band;

  always_ff @(negedge REFCLK or negedge rst_n)
    if (!rst_n) begin
      BIAS_EN  <= 1'b0;
      PUMP_EN  <= 1'b0;
      BAND     <= 7'(7'h7F << RESET_BAND);
      LOCK     <= 1'b0;
      CAL_FAIL <= 1'b0;
    end else begin
      BIAS_EN  <= bias_en;
      PUMP_EN  <= pump_en && !code_force;
      BAND     <= 7'(7'h7F << band_out);
      LOCK     <= lock && detect_enable;
      CAL_FAIL <= cal_fail;
    end

  // PARAMETER RANGES
  if (RESET_BAND < 0 || RESET_BAND > 7 || RESET_CODE < 0 || RESET_CODE > 511) begin : reset_range
    $error("RESET_BAND or RESET_CODE out of range");
  end

endmodule
