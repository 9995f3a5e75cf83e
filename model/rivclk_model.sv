// The loop's real-number model around the controller: analog blocks, divider and checks.
`timescale 1ps / 1fs

module rivclk_model (
    input  logic        REFCLK,
    input  logic        RST_N,
    input  real         VDD,
    input  logic [3:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    input  logic        REG_WE,
    output logic [15:0] REG_RDATA,
    output logic        LOCK,
    output logic        CAL_FAIL,
    output logic        DIV
);
  import model_parameters::*;

  // TIME STEP
  // Every analog block moves once a step and reads its inputs as they were at the step before.
  real  step;
  logic tick;
  initial begin
    step = lookup("model_step_s");
    tick = 1'b0;
    forever begin
      #(step * 0.5e12) tick = 1'b1;
      #(step * 0.5e12) tick = 1'b0;
    end
  end

  // CONTROLLER
  logic        BB, DIV8, BIAS_EN, PUMP_EN;
  logic [1:0]  TRIM;
  logic [6:0]  BAND;
  logic [30:0] THERM;
  logic [3:0]  BIN;

  rivclk_ctrl controller (
      .REFCLK(REFCLK), .RST_N(RST_N), .BB(BB), .DIV8(DIV8),
      .BIAS_EN(BIAS_EN), .PUMP_EN(PUMP_EN), .TRIM(TRIM), .BAND(BAND), .THERM(THERM), .BIN(BIN),
      .LOCK(LOCK), .CAL_FAIL(CAL_FAIL),
      .REG_ADDR(REG_ADDR), .REG_WDATA(REG_WDATA), .REG_WE(REG_WE), .REG_RDATA(REG_RDATA));

  // SLOW PATH
  real source, vref, vreg, vfine, vbias, current, frequency, phase;
  int  code;
  bias_model      bias      (.tick(tick), .enable(BIAS_EN), .vdd(VDD), .source(source));
  dac_model       dac       (.tick(tick), .enable(BIAS_EN), .therm(THERM), .bin(BIN), .vdd(VDD), .vref(vref), .code(code));
  regulator_model regulator (.tick(tick), .enable(BIAS_EN), .vref(vref), .vdd(VDD), .vreg(vreg));

  // PROPORTIONAL PATH
  logic up, down;
  pfd_model         pfd    (.ref_clock(REFCLK), .div(DIV), .up(up), .down(down));
  pump_model        pump   (.tick(tick), .enable(PUMP_EN), .up(up), .down(down), .trim(TRIM), .current(current));
  fine_filter_model filter (.tick(tick), .current(current), .source(source), .vfine(vfine), .vbias(vbias));
  sampler_model     sampler(.ref_clock(REFCLK), .div(DIV), .bb(BB));

  // OSCILLATOR AND DIVIDER
  ring_model    ring    (.tick(tick), .band_lines(BAND), .vreg(vreg), .vfine(vfine), .frequency(frequency), .phase(phase));
  divider_model divider (.phase(phase), .frequency(frequency), .div8(DIV8), .div(DIV));

  // CHECKS
  model_checks checks (.REFCLK(REFCLK), .RST_N(RST_N), .BIAS_EN(BIAS_EN), .PUMP_EN(PUMP_EN), .TRIM(TRIM),
                       .BAND(BAND), .THERM(THERM), .BIN(BIN), .LOCK(LOCK), .CAL_FAIL(CAL_FAIL),
                       .REG_RDATA(REG_RDATA), .code(code));

endmodule
