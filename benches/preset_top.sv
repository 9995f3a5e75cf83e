// rivclk_ctrl in the loop bench, tracking from a preset band and code through its register port.
`timescale 1ps / 1ps

// Ports in d_cosim order (Icarus: inputs, then outputs, each vector most significant bit first):
//   in:  REFCLK BB DIV8 RST_N
//   out: THERM[30:0] BIN[3:0] BAND[6:0] TRIM[1:0] PUMP_EN BIAS_EN LOCK CAL_FAIL CODE[8:0] HELD
// d_cosim holds every input at 0 until Icarus starts, so RST_N falling at time 0 is never seen as an
// edge. Both synchronisers take reset on each REFCLK falling edge while RST_N is low, so RST_N held
// low from the start for three REFCLK falling edges and then raised resets the logic. Every output
// reads 0 at the operating point.

module preset_top #(
    parameter int PRESET_BAND  = 4,  // 0..7
    parameter int PRESET_CODE  = 256,
    parameter int START_CYCLES = 8,  // the bench starts with bias, DAC and regulator running
    parameter int HOLD_CYCLES  = 33  // HELD rises once LOCK has held this many REFCLK falling edges
) (
    input  logic        REFCLK,
    input  logic        BB,
    input  logic        DIV8,
    input  logic        RST_N,
    output logic [30:0] THERM,
    output logic [3:0]  BIN,
    output logic [6:0]  BAND,
    output logic [1:0]  TRIM,
    output logic        PUMP_EN,
    output logic        BIAS_EN,
    output logic        LOCK,
    output logic        CAL_FAIL,
    output logic [8:0]  CODE,
    output logic        HELD
);

  localparam logic [3:0] ADDR_CONTROL = 4'h0, ADDR_BAND = 4'h1, ADDR_CODE = 4'h2, ADDR_LEVEL = 4'h5;

  // RESET SYNCHRONISER
  // The same two stages as inside rivclk_ctrl, so the writes below start as its registers leave reset.
  logic [1:0] reset_sync;

  always_ff @(negedge REFCLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // REGISTER WRITES
  // Band, code, then the preset bit; the trim stays with the band table. The level register is
  // addressed afterwards so that REG_RDATA carries the code.
  logic [1:0]  step;
  logic        write_enable;
  logic [3:0]  address;
  logic [15:0] data, read_data;

  always_ff @(negedge REFCLK or negedge reset_sync[1])
    if (!reset_sync[1]) begin
      step         <= 2'd0;
      write_enable <= 1'b0;
      address      <= ADDR_LEVEL;
      data         <= 16'd0;
    end else if (step != 2'd3) begin
      step         <= step + 2'd1;
      write_enable <= 1'b1;
      case (step)
        2'd0:    {address, data} <= {ADDR_BAND, 16'(PRESET_BAND)};
        2'd1:    {address, data} <= {ADDR_CODE, 16'(PRESET_CODE)};
        default: {address, data} <= {ADDR_CONTROL, 16'd1};
      endcase
    end else begin
      write_enable <= 1'b0;
      address      <= ADDR_LEVEL;
      data         <= 16'd0;
    end

  // CONTROLLER
  rivclk_ctrl #(
      .RESET_BAND  (PRESET_BAND),
      .RESET_CODE  (PRESET_CODE),
      .START_CYCLES(START_CYCLES)
  ) controller (
      .REFCLK   (REFCLK),
      .RST_N    (RST_N),
      .BB       (BB),
      .DIV8     (DIV8),
      .BIAS_EN  (BIAS_EN),
      .PUMP_EN  (PUMP_EN),
      .TRIM     (TRIM),
      .BAND     (BAND),
      .THERM    (THERM),
      .BIN      (BIN),
      .LOCK     (LOCK),
      .CAL_FAIL (CAL_FAIL),
      .REG_ADDR (address),
      .REG_WDATA(data),
      .REG_WE   (write_enable),
      .REG_RDATA(read_data)
  );

  // The integer code straight from the integrator, for observation.
  assign CODE = controller.code[18:10];

  // LOCK HOLD
  // LOCK high at each REFCLK falling edge, counted; the settling run ends where HELD rises.
  logic [7:0] held_count;

  always_ff @(negedge REFCLK or negedge reset_sync[1])
    if (!reset_sync[1]) held_count <= 8'd0;
    else if (!LOCK)     held_count <= 8'd0;
    else if (!HELD)     held_count <= held_count + 8'd1;

  assign HELD = held_count >= 8'(HOLD_CYCLES);

  // PARAMETER RANGES
  if (PRESET_CODE < 0 || PRESET_CODE > 511) begin : code_range
    $error("PRESET_CODE outside 0..511");
  end
  if (PRESET_BAND < 0 || PRESET_BAND > 7) begin : band_range
    $error("PRESET_BAND outside 0..7");
  end
  if (HOLD_CYCLES < 1 || HOLD_CYCLES > 255) begin : hold_range
    $error("HOLD_CYCLES outside 1..255");
  end
  if (START_CYCLES < 6) begin : start_range
    $error("START_CYCLES under 6: the start slot would end before the preset bit is written");
  end

endmodule
