// Testbench of the model: reference, supply, reset and register port, and a trace of edges and state.
`timescale 1ps / 1fs

module model_tb;
  import model_parameters::*;
  import model_noise::*;

  // SETTINGS
  // +trace=FILE +reference_hz=R +stop_s=T, and optionally:
  // +vdd=V                                supply at the start (default: the corner's)
  // +ramp_to=V +ramp_after_lock_s=D +ramp_s=R +hold_s=H   supply ramp after lock, then stop after H
  // +tones=FILE +modulate_after_lock_s=D +modulation_s=M  reference phase modulation after lock
  //                                       (lines "hz amplitude_s phase_rad"), then stop after M
  // +modulate_after_preset_s=D           start the modulation D after cycle 0 of a preset run instead
  // +stop_after_lock_s=H                  stop H after LOCK first rises
  // +missing_edge=K                       reference edge K left out
  // +preset +band=B +code=C +trim=T +vreg=V +vfine=V +offset=X +phase_error_s=E +step_cycle=N +step_s=S
  //                                       start tracking from a preset (CONTROL.PRESET with BAND, CODE
  //                                       and TRIM forced unless T is negative, analog states at rest),
  //                                       frequency offset X, divided edge E late at cycle 0, reference S
  //                                       earlier from cycle N on
  // +stop_on_loss                         stop 50 ns after LOCK falls or CAL_FAIL rises during the ramp
  // +stop_after_preset_s=H                stop H after cycle 0 of a preset run
  // +open_loop +band=B +code=C            BAND and CODE forced from reset: no search, no tracking, pump off
  // +noise_seed=N                         seeded noise in the ring, the sampler and the reference; without
  //                                       it the model is noiseless
  // +reference_jitter_s=S                 Gaussian jitter of every reference edge, S rms (needs a seed)
  string trace_path, tones_path;
  real   reference_hz, period, stop_s, supply, ramp_to, ramp_after, ramp_s, hold_s;
  real   stop_after_lock, modulate_after, modulation_s, offset, vreg_start, vfine_start, phase_error, step_s;
  real   modulate_after_preset, stop_after_preset, reference_jitter;
  int    missing_edge, band, code, trim, step_cycle, preset, open_loop, stop_on_loss, trace;
  int    tone_count;
  longint unsigned seed;
  gaussian_stream  reference_noise;
  real   tone_hz[64], tone_amplitude[64], tone_phase[64];


  function automatic real real_argument(input string name, input real fallback);
    real value;
    return $value$plusargs({name, "=%f"}, value) ? value : fallback;
  endfunction

  function automatic int int_argument(input string name, input int fallback);
    int value;
    return $value$plusargs({name, "=%d"}, value) ? value : fallback;
  endfunction

  initial begin
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "model_tb: no +trace=FILE");
    reference_hz   = real_argument("reference_hz", 0.0);
    stop_s         = real_argument("stop_s", 0.0);
    if (reference_hz <= 0.0 || stop_s <= 0.0) $fatal(1, "model_tb: +reference_hz and +stop_s must be positive");
    period         = 1.0 / reference_hz;
    supply         = real_argument("vdd", lookup("supply_nominal_v"));
    ramp_to        = real_argument("ramp_to", supply);
    ramp_after     = real_argument("ramp_after_lock_s", -1.0);
    ramp_s         = real_argument("ramp_s", 0.0);
    hold_s         = real_argument("hold_s", 0.0);
    stop_after_lock = real_argument("stop_after_lock_s", -1.0);
    modulate_after = real_argument("modulate_after_lock_s", -1.0);
    modulation_s   = real_argument("modulation_s", 0.0);
    modulate_after_preset = real_argument("modulate_after_preset_s", -1.0);
    stop_after_preset = real_argument("stop_after_preset_s", -1.0);
    missing_edge   = int_argument("missing_edge", -1);
    preset         = $test$plusargs("preset");
    open_loop      = $test$plusargs("open_loop");
    stop_on_loss   = $test$plusargs("stop_on_loss");
    band           = int_argument("band", 4);
    code           = int_argument("code", 256);
    trim           = int_argument("trim", 1);
    vreg_start     = real_argument("vreg", 0.0);
    vfine_start    = real_argument("vfine", 0.0);
    offset         = real_argument("offset", 0.0);
    phase_error    = real_argument("phase_error_s", 0.0);
    step_cycle     = int_argument("step_cycle", -1);
    step_s         = real_argument("step_s", 0.0);
    reference_jitter = real_argument("reference_jitter_s", 0.0);
    seed           = noise_seed();
    if (reference_jitter < 0.0 || (reference_jitter > 0.0 && seed == 0))
      $fatal(1, "model_tb: +reference_jitter_s must be zero or positive, and needs +noise_seed");
    reference_noise = new(seed, REFERENCE_STREAM);
    tone_count     = 0;
    if ($value$plusargs("tones=%s", tones_path)) begin
      int file;
      string line;
      file = $fopen(tones_path, "r");
      if (file == 0) $fatal(1, "model_tb: cannot open %s", tones_path);
      while (!$feof(file))
        if ($fgets(line, file) > 0 && line.substr(0, 0) != "#"
            && $sscanf(line, "%f %f %f", tone_hz[tone_count], tone_amplitude[tone_count], tone_phase[tone_count]) == 3)
          tone_count++;
      $fclose(file);
      if (tone_count == 0) $fatal(1, "model_tb: no tones in %s", tones_path);
    end
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "model_tb: cannot open %s", trace_path);
  end

  // MODEL
  logic        REFCLK = 1'b0, RST_N = 1'b1, REG_WE = 1'b0, LOCK, CAL_FAIL, DIV;
  logic [3:0]  REG_ADDR = '0;
  logic [15:0] REG_WDATA = '0, REG_RDATA;
  real         VDD;

  rivclk_model dut (.REFCLK(REFCLK), .RST_N(RST_N), .VDD(VDD), .REG_ADDR(REG_ADDR), .REG_WDATA(REG_WDATA),
                    .REG_WE(REG_WE), .REG_RDATA(REG_RDATA), .LOCK(LOCK), .CAL_FAIL(CAL_FAIL), .DIV(DIV));

  // LOCK-RELATIVE EVENTS
  // Seconds are $realtime / 1e12 throughout: Verilator 5.046 cuts $realtime to whole ps when it is multiplied.
  real lock_at = -1.0, modulation_at = -1.0, ramp_at = -1.0, preset_at = -1.0, end_at;
  int  preset_edge = -1;   // reference edge that is cycle 0 of a preset run
  initial begin
    #1;
    end_at = stop_s;
    @(posedge LOCK);
    lock_at = $realtime / 1e12;
    $fdisplay(trace, "L %.9e", lock_at);
    if (stop_after_lock >= 0.0) end_at = lock_at + stop_after_lock;
    if (modulate_after >= 0.0 && modulation_at < 0.0) begin
      modulation_at = lock_at + modulate_after;
      end_at = modulation_at + modulation_s;
      $fdisplay(trace, "M %.6e", modulation_at);
    end
    if (ramp_after >= 0.0) begin
      ramp_at = lock_at + ramp_after;
      end_at = ramp_at + ramp_s + hold_s;
      $fdisplay(trace, "P %.6e %.6e", ramp_at, ramp_s);
    end
  end

  // LOSS DURING THE RAMP
  initial begin
    #2;
    wait (ramp_at >= 0.0);
    #(ramp_at * 1e12 - $realtime);
    if (LOCK && !CAL_FAIL) @(negedge LOCK or posedge CAL_FAIL);
    $fdisplay(trace, "X %.9e %.5f", $realtime / 1e12, VDD);
    if (stop_on_loss) end_at = $realtime / 1e12 + 50e-9;
  end

  // SUPPLY
  initial begin
    #1;
    VDD = supply;
    forever begin
      #(1000);   // 1 ns
      if (ramp_at >= 0.0 && $realtime / 1e12 >= ramp_at)
        VDD = ramp_s > 0.0 && $realtime / 1e12 < ramp_at + ramp_s
              ? supply + (ramp_to - supply) * ($realtime / 1e12 - ramp_at) / ramp_s : ramp_to;
    end
  end

  // REFERENCE
  // Edge k rises at k T, less the step after step_cycle, plus the modulation once it has started, plus its
  // own jitter. Each edge draws once, in order.
  function automatic real edge_time(input int k);
    real nominal, time_s;
    nominal = k * period;
    time_s  = nominal;
    if (preset_edge >= 0 && step_cycle >= 0 && k >= preset_edge + step_cycle) time_s -= step_s;
    if (modulation_at >= 0.0 && nominal >= modulation_at)
      for (int i = 0; i < tone_count; i++)
        time_s += tone_amplitude[i] * $sin(2.0 * 3.14159265358979 * tone_hz[i] * (nominal - modulation_at) + tone_phase[i]);
    if (reference_jitter > 0.0) time_s += reference_jitter * reference_noise.next();
    return time_s;
  endfunction

  initial begin
    real rise;
    #1;
    for (int k = 1; ; k++) begin
      rise = edge_time(k);
      #(rise * 1e12 - $realtime);
      if (k != missing_edge) begin
        REFCLK = 1'b1;
        $fdisplay(trace, "R %.9e", $realtime / 1e12);
      end
      #(period * 0.5e12);
      REFCLK = 1'b0;
    end
  end

  always @(posedge DIV) $fdisplay(trace, "D %.9e", $realtime / 1e12);

  // State at each REF fall: time, LOCK, CAL_FAIL, band, DAC code, PUMP_EN, VREG, VFINE, VDD, BB, TRIM,
  // VBIAS, VREF and the sequencer's state.
  // Icarus resets the controller when RST_N falls (its synchroniser goes from unknown to 0); in Verilator the
  // synchroniser starts at 0 and the registers take their reset at the first REF fall. States start after it.
  bit reset_clocked = 1'b0;
  always @(negedge REFCLK) if (!RST_N) reset_clocked <= 1'b1;
  always @(negedge REFCLK) if (reset_clocked)
    $fdisplay(trace, "S %.9e %0d %0d %0d %0d %0d %.6f %.6f %.5f %0d %0d %.6f %.6f %0d", $realtime / 1e12, LOCK,
              CAL_FAIL, 7 - $countones(dut.BAND), dut.code, dut.PUMP_EN, dut.vreg, dut.vfine, VDD, dut.BB, dut.TRIM,
              dut.vbias, dut.vref, dut.controller.state_code);

  // RESET, REGISTERS AND PRESET
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(posedge REFCLK);
    REG_ADDR  = address;
    REG_WDATA = data;
    REG_WE    = 1'b1;
    @(posedge REFCLK);
    REG_WE = 1'b0;
  endtask

  // A falling edge asserts the reset, as it does on the chip. The register port works from the third
  // REFCLK falling edge after RST_N rises.
  initial begin
    #1 RST_N = 1'b0;
    #(2.5 * period * 1e12);
    RST_N = 1'b1;
    if (open_loop) begin
      repeat (3) @(negedge REFCLK);
      write_register(4'h1, 16'h8000 | 16'(band));
      write_register(4'h2, 16'h8000 | 16'(code));
    end
    if (preset) begin
      repeat (3) @(negedge REFCLK);
      write_register(4'h1, 16'(band));
      write_register(4'h2, 16'(code));
      if (trim >= 0) write_register(4'h3, 16'h8000 | 16'(trim));
      write_register(4'h0, 16'h0001);
      // The start slot ends with the preset code loaded and the pump on, at a REF fall: the analog
      // states are placed there, half a period before cycle 0.
      @(posedge dut.PUMP_EN);
      preset_edge = int'($floor($realtime / 1e12 / period + 0.5)) + 1;
      preset_at   = preset_edge * period;
      dut.bias.preset();
      dut.dac.preset(code);
      dut.regulator.preset(vreg_start);
      dut.filter.preset(vfine_start, dut.bias.source);
      dut.ring.calibrate(reference_hz * 16.0 * (1.0 + offset));
      dut.ring.place(0.5 * period + phase_error);
      dut.divider.align();
      // Divider edges already scheduled may land within a step: clear the detector after them.
      #(dut.step * 1e12 + 0.001);
      dut.pfd.clear();
      $fdisplay(trace, "C %.9e", preset_at);
      if (modulate_after_preset >= 0.0) begin
        modulation_at = preset_at + modulate_after_preset;
        end_at = modulation_at + modulation_s;
        $fdisplay(trace, "M %.6e", modulation_at);
      end
      if (stop_after_preset >= 0.0) end_at = preset_at + stop_after_preset;
    end
  end

  // END
  initial begin
    #2;
    forever begin
      #(10000);   // 10 ns
      if ($realtime / 1e12 >= end_at) begin
        $fdisplay(trace, "F %0d", dut.checks.failures);
        $fdisplay(trace, "E %.9e", $realtime / 1e12);
        $fclose(trace);
        $finish;
      end
    end
  end

endmodule
