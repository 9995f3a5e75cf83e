// Self-checking bench of rivclk_ctrl in the loop's real-number model: one case a run, chosen by +case=NAME.
`timescale 1ps / 1fs

module logic_tb;
  import model_parameters::*;

  // SETTINGS
  // +parameters=FILE +case=NAME, NAME one of:
  //   lock_187p5 lock_250 lock_281p25   cold reset to LOCK within 5 us, held, within 100 ppm
  //   boundary_271p9                     the same at a band boundary
  //   above_range below_range            CAL_FAIL, LOCK low, band and code held until reset
  //   band_override code_override        register overrides applied while locked
  //   reset_mid_lock                     reset during the searches, then lock again
  //   missing_edge supply_step           LOCK drops and returns, the code does not run away
  //   hop_up hop_down                    reference hops 2% while locked, LOCK back within 5 us of its fall
  //   hop_edge                           a hop past the end of the locked band: a new band search, LOCK again
  //   boundary_worst_seed                cold reset to LOCK at the band boundary nearest mid-range
  localparam real LOCK_LIMIT_S   = 5e-6;    // reset to LOCK
  localparam real HOLD_S         = 0.5e-6;  // LOCK held after it rises
  localparam real PPM_LIMIT      = 100.0;
  localparam real RELOCK_S       = 4e-6;    // LOCK back after a disturbance
  localparam int  RUNAWAY_LSB    = 16;      // code excursion allowed after a disturbance
  localparam real FAIL_LIMIT_S   = 5e-6;    // reset to CAL_FAIL
  localparam real LOCKED_CASE_HZ = 187.5e6; // reference of the cases that start from lock
  localparam real STEP_V         = 0.01;    // supply step while locked
  localparam real HOP_HZ         = 250e6;   // reference of the hop cases before the hop
  localparam real HOP_SHARE      = 0.02;    // reference hop while locked
  localparam real HOP_WATCH_S    = 8e-6;    // LOCK watched for a fall after the hop
  localparam real HOP_RELOCK_S   = 5e-6;    // LOCK back after its fall
  localparam real EDGE_MARGIN    = 0.01;    // hop_edge: lock reference above the band search's lowest for the band
  localparam real EDGE_HOP       = 0.015;   // hop_edge: hop below the band's code-0 end
  localparam real MIDDLE_GHZ     = 3.75;    // middle of the 3.0 to 4.5 GHz range

  string case_name;
  real   reference_hz, period;
  int    failures = 0, checks = 0;

  // MODEL
  logic        REFCLK = 1'b0, RST_N = 1'b1, REG_WE = 1'b0, LOCK, CAL_FAIL, DIV;
  logic [3:0]  REG_ADDR = '0;
  logic [15:0] REG_WDATA = '0, REG_RDATA;
  real         VDD;

  rivclk_model dut (.REFCLK(REFCLK), .RST_N(RST_N), .VDD(VDD), .REG_ADDR(REG_ADDR), .REG_WDATA(REG_WDATA),
                    .REG_WE(REG_WE), .REG_RDATA(REG_RDATA), .LOCK(LOCK), .CAL_FAIL(CAL_FAIL), .DIV(DIV));

  // CHECKS
  function automatic string either(input bit condition, input string when_true, input string when_false);
    if (condition) return when_true;
    return when_false;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", case_name, what);
  endtask

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  function automatic int band_now();
    return 7 - $countones(dut.BAND);
  endfunction

  function automatic int state_now();
    return int'(dut.controller.state_code);
  endfunction

  // REFERENCE
  // A rising edge every period; drop_edge leaves the next one out. A hop_period set while running takes
  // over at the next rising edge, so the phase stays continuous.
  bit  drop_edge = 0;
  real hop_period = 0.0;
  initial begin
    wait (period > 0.0);
    forever begin
      #(period * 0.5e12);
      if (drop_edge) drop_edge = 0;
      else REFCLK = 1'b1;
      if (hop_period > 0.0) begin
        period = hop_period;
        hop_period = 0.0;
      end
      #(period * 0.5e12);
      REFCLK = 1'b0;
    end
  end

  // DIVIDED EDGES
  // The last 33 rising edges, for the frequency over 32 periods.
  real div_rise[33];
  int  div_count = 0;
  always @(posedge DIV) begin
    for (int k = 0; k < 32; k++) div_rise[k] = div_rise[k + 1];
    div_rise[32] = now_s();
    div_count++;
  end

  function automatic real error_ppm();
    if (div_count < 33) return 1e9;
    return (32.0 * period / (div_rise[32] - div_rise[0]) - 1.0) * 1e6;
  endfunction

  // HELPERS
  task automatic cycles(input int count);
    repeat (count) @(negedge REFCLK);
  endtask

  // Reset asserted on a falling edge, held three cycles; the register port works three falls after release.
  task automatic reset_chip();
    @(negedge REFCLK);
    #1 RST_N = 1'b0;
    cycles(3);
    #1 RST_N = 1'b1;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(posedge REFCLK);
    REG_ADDR  = address;
    REG_WDATA = data;
    REG_WE    = 1'b1;
    @(posedge REFCLK);
    REG_WE = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(posedge REFCLK);
    REG_ADDR = address;
    @(posedge REFCLK);
    data = REG_RDATA;
  endtask

  // Waits until LOCK is high or limit seconds have passed; gives the time waited, negative if none.
  task automatic wait_lock(input real limit, output real waited);
    real start;
    start = now_s();
    while (LOCK !== 1'b1 && now_s() - start < limit) @(negedge REFCLK);
    waited = LOCK === 1'b1 ? now_s() - start : -1.0;
  endtask

  // LOCK high throughout the next span seconds.
  task automatic hold_lock(input real span, output bit held);
    real start;
    start = now_s();
    held = 1;
    while (now_s() - start < span) begin
      @(negedge REFCLK);
      if (LOCK !== 1'b1) held = 0;
    end
  endtask

  // Code range over the next span seconds.
  task automatic code_range(input real span, output int lowest, output int highest);
    real start;
    start = now_s();
    lowest = dut.code;
    highest = dut.code;
    while (now_s() - start < span) begin
      @(negedge REFCLK);
      if (dut.code < lowest) lowest = dut.code;
      if (dut.code > highest) highest = dut.code;
    end
  endtask

  // A cold reset to LOCK; a case that needs lock and never gets it fails here and ends.
  task automatic lock_from_reset(output bit locked);
    real waited;
    reset_chip();
    wait_lock(LOCK_LIMIT_S, waited);
    locked = waited >= 0.0;
    check(locked, either(locked, $sformatf("LOCK %.3f us after reset", waited * 1e6), "no LOCK within 5 us of reset"));
  endtask

  // DAC codes a volt of supply moves VREG by, at code 256.
  function automatic real shift_per_volt();
    real per_volt, per_code;
    per_volt = (lookup("regulator_high_code256_vreg_v") - lookup("regulator_low_code256_vreg_v"))
               / (lookup("supply_high_v") - lookup("supply_low_v"));
    per_code = (lookup("regulator_nominal_code511_vreg_v") - lookup("regulator_nominal_code0_vreg_v")) / 511.0;
    return per_volt / per_code;
  endfunction

  // REFERENCES FROM THE BAND TABLE
  // The boundary of bands b and b+1 is the middle of their overlap, between band b's top and band b+1's
  // bottom; the one nearest mid-range is taken.
  function automatic real boundary_ghz(input int b);
    return $sqrt(lookup($sformatf("ring_band%0d_ghz2", b)) * lookup($sformatf("ring_band%0d_ghz0", b + 1)));
  endfunction

  function automatic int boundary_band();
    int band;
    band = 0;
    for (int b = 1; b < 7; b++)
      if ((boundary_ghz(b) - MIDDLE_GHZ) ** 2 < (boundary_ghz(band) - MIDDLE_GHZ) ** 2) band = b;
    return band;
  endfunction

  // hop_edge locks near the bottom of band b, the band whose lock reference lies nearest HOP_HZ. The band
  // search keeps the lowest band that runs fast at code 256, so the lowest reference that it gives band b
  // lies at band b-1's middle; the case locks EDGE_MARGIN above that. Its hop down asks EDGE_HOP less than
  // band b's code 0 gives, so the code rails at 0 and a new band search follows. With bands that overlap by
  // about half a band, band b-1's middle lies about 5% above band b's code-0 end, so the hop is about 7%.
  function automatic real edge_share(int b);
    return lookup($sformatf("ring_band%0d_ghz1", b - 1)) / lookup($sformatf("ring_band%0d_ghz0", b)) - 1.0 + EDGE_MARGIN;
  endfunction

  function automatic int edge_band();
    int band;
    real hz, best;
    band = 1;
    for (int b = 1; b < 8; b++) begin
      hz = 1e9 * lookup($sformatf("ring_band%0d_ghz0", b)) * (1.0 + edge_share(b)) / 16.0;
      best = 1e9 * lookup($sformatf("ring_band%0d_ghz0", band)) * (1.0 + edge_share(band)) / 16.0;
      if ((hz > HOP_HZ ? hz - HOP_HZ : HOP_HZ - hz) < (best > HOP_HZ ? best - HOP_HZ : HOP_HZ - best)) band = b;
    end
    return band;
  endfunction

  function automatic real edge_hz();
    return 1e9 * lookup($sformatf("ring_band%0d_ghz0", edge_band())) * (1.0 + edge_share(edge_band())) / 16.0;
  endfunction

  function automatic real edge_hop();
    return (1.0 - EDGE_HOP) / (1.0 + edge_share(edge_band())) - 1.0;
  endfunction

  // CASES
  task automatic lock_case();
    real waited, ppm;
    bit  held;
    reset_chip();
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, either(waited >= 0.0, $sformatf("LOCK at %.3f us", waited * 1e6), "no LOCK within 5 us of reset"));
    if (waited < 0.0) return;
    check(CAL_FAIL === 1'b0, "CAL_FAIL low at lock");
    hold_lock(HOLD_S, held);
    check(held, "LOCK held 0.5 us");
    ppm = error_ppm();
    check(ppm < PPM_LIMIT && ppm > -PPM_LIMIT, $sformatf("frequency error %.1f ppm over 32 periods", ppm));
    check(dut.code > 0 && dut.code < 511, $sformatf("code %0d inside 1..510, band %0d", dut.code, band_now()));
  endtask

  task automatic range_case(input int cause);
    real start;
    int  band, code, status;
    logic [15:0] word;
    bit  lock_seen, moved;
    reset_chip();
    start = now_s();
    lock_seen = 0;
    while (CAL_FAIL !== 1'b1 && now_s() - start < FAIL_LIMIT_S) begin
      @(negedge REFCLK);
      if (LOCK === 1'b1) lock_seen = 1;
    end
    check(CAL_FAIL === 1'b1, either(CAL_FAIL === 1'b1, $sformatf("CAL_FAIL at %.3f us", (now_s() - start) * 1e6), "no CAL_FAIL within 5 us of reset"));
    if (CAL_FAIL !== 1'b1) return;
    read_register(4'h4, word);
    check(word[11:10] == 2'(cause), $sformatf("STATUS fail cause %0d, expected %0d", word[11:10], cause));
    // The sequencer holds band and code, pump off and LOCK low, until reset.
    band = band_now();
    code = dut.code;
    moved = 0;
    start = now_s();
    while (now_s() - start < 1e-6) begin
      @(negedge REFCLK);
      if (LOCK === 1'b1) lock_seen = 1;
      if (band_now() != band || dut.code != code || dut.PUMP_EN !== 1'b0 || CAL_FAIL !== 1'b1 || state_now() != 6) moved = 1;
    end
    check(!lock_seen, "LOCK never high");
    check(!moved, $sformatf("band %0d, code %0d, pump off and CAL_FAIL held 1 us", band, code));
    reset_chip();
    cycles(2);
    check(CAL_FAIL === 1'b0 && state_now() == 0, "reset clears CAL_FAIL and restarts the start slot");
  endtask

  task automatic band_override_case();
    bit  locked;
    int  chosen, band;
    real start;
    logic [15:0] word;
    lock_from_reset(locked);
    if (!locked) return;
    chosen = band_now();
    band = chosen == 7 ? 6 : chosen + 1;
    write_register(4'h1, 16'h8000 | 16'(band));
    cycles(2);
    check(band_now() == band, $sformatf("BAND lines at forced band %0d two cycles after the write", band));
    read_register(4'h4, word);
    check(word[6:4] == 3'(band), "STATUS reads the forced band");
    // One band up is about 18% fast: a slip drops LOCK.
    start = now_s();
    while (LOCK === 1'b1 && now_s() - start < 2e-6) @(negedge REFCLK);
    check(LOCK === 1'b0, "LOCK drops with the band forced one up");
    check(band_now() == band, "forced band held");
    write_register(4'h1, 16'(chosen));
    cycles(2);
    check(band_now() == chosen, $sformatf("BAND lines back at band %0d two cycles after the release", chosen));
  endtask

  task automatic code_override_case();
    bit locked, held_code;
    int forced;
    real start;
    lock_from_reset(locked);
    if (!locked) return;
    forced = dut.code > 255 ? dut.code - 40 : dut.code + 40;
    write_register(4'h2, 16'h8000 | 16'(forced));
    cycles(3);
    check(dut.code == forced, $sformatf("DAC code at forced %0d three cycles after the write", dut.code));
    check(dut.PUMP_EN === 1'b0, "pump off with the code forced");
    held_code = 1;
    start = now_s();
    while (now_s() - start < 1e-6) begin
      @(negedge REFCLK);
      if (dut.code != forced) held_code = 0;
    end
    check(held_code, "forced code held 1 us");
    check(LOCK === 1'b0, "LOCK low with the code forced 40 LSB off");
  endtask

  task automatic reset_mid_lock_case();
    real waited;
    bit  unknown;
    reset_chip();
    // Into the coarse search, then reset.
    while (state_now() < 2 && now_s() < 4e-6) @(negedge REFCLK);
    check(state_now() == 2, $sformatf("coarse search reached before reset (state %0d)", state_now()));
    @(negedge REFCLK);
    #1 RST_N = 1'b0;
    cycles(1);
    #1;
    unknown = $isunknown({dut.BIAS_EN, dut.PUMP_EN, dut.BAND, dut.THERM, dut.BIN, LOCK, CAL_FAIL});
    check(!unknown && dut.BIAS_EN === 1'b0 && dut.PUMP_EN === 1'b0 && LOCK === 1'b0 && band_now() == 4
          && dut.code == 256, "outputs at their reset values in reset");
    cycles(2);
    #1 RST_N = 1'b1;
    wait_lock(LOCK_LIMIT_S, waited);
    check(waited >= 0.0, either(waited >= 0.0, $sformatf("LOCK %.3f us after the second release", waited * 1e6), "no LOCK within 5 us of the second release"));
  endtask

  task automatic disturbance_case(input bit supply_step);
    bit  locked;
    real waited, ppm;
    int  start_code, lowest, highest, allowed;
    lock_from_reset(locked);
    if (!locked) return;
    cycles(64);
    start_code = dut.code;
    if (supply_step) VDD = VDD - STEP_V;
    else begin
      @(posedge REFCLK);
      drop_edge = 1;
    end
    // A missing edge is a slip and must drop LOCK; a supply step may keep it.
    if (!supply_step) begin
      real start;
      start = now_s();
      while (LOCK === 1'b1 && now_s() - start < 2e-6) @(negedge REFCLK);
      check(LOCK === 1'b0, $sformatf("LOCK drops %.3f us after the missing edge", (now_s() - start) * 1e6));
    end
    fork
      wait_lock(RELOCK_S, waited);
      code_range(RELOCK_S, lowest, highest);
    join
    check(waited >= 0.0, either(waited >= 0.0, $sformatf("LOCK high %.3f us after the disturbance", waited * 1e6),
                                "no LOCK within 4 us of the disturbance"));
    check(CAL_FAIL === 1'b0, "no CAL_FAIL");
    // The step asks for the code to move by what puts VREG back, from the regulator's supply points.
    allowed = RUNAWAY_LSB + (supply_step ? int'($ceil(STEP_V * shift_per_volt())) : 0);
    check(lowest >= start_code - allowed && highest <= start_code + allowed,
          $sformatf("code %0d..%0d against %0d before, %0d LSB allowed", lowest, highest, start_code, allowed));
    if (waited >= 0.0) begin
      ppm = error_ppm();
      check(ppm < PPM_LIMIT && ppm > -PPM_LIMIT, $sformatf("frequency error %.1f ppm at the relock", ppm));
    end
  endtask

  // From LOCK the reference hops by share, phase continuous. LOCK may stay high; once it falls it must rise
  // within HOP_RELOCK_S. A hop past the band's end must also take a new band search. The run stops at the
  // relock, or as soon as a check can no longer pass.
  task automatic hop_case(input real share, input bit past_end);
    bit  locked, fell, rose, failed, searched;
    real hop_time, fall_time, rise_time, ppm, end_share;
    int  band_before, code_before;
    lock_from_reset(locked);
    if (!locked) return;
    cycles(64);
    band_before = band_now();
    code_before = dut.code;
    if (past_end) begin
      // The hop must ask for more than the band holds below its code-0 end.
      real end_ghz;
      end_ghz = lookup($sformatf("ring_band%0d_ghz0", band_before));
      end_share = 16.0 / period * (1.0 + share) / (1e9 * end_ghz) - 1.0;
      check(band_before == edge_band() && end_share < 0.0,
            $sformatf("lock in band %0d (expected %0d) at code %0d, %.2f%% above its code-0 end; after the hop %.2f%%",
                      band_before, edge_band(), code_before, 100.0 * (16.0 / period / (1e9 * end_ghz) - 1.0),
                      100.0 * end_share));
    end
    @(posedge REFCLK);
    hop_period = period / (1.0 + share);
    hop_time = now_s();
    fell = 0;
    rose = 0;
    failed = 0;
    searched = 0;
    fall_time = 0.0;
    rise_time = 0.0;
    forever begin
      @(negedge REFCLK);
      if (CAL_FAIL === 1'b1) failed = 1;
      if (state_now() == 1) searched = 1;
      if (!fell && LOCK !== 1'b1) begin
        fell = 1;
        fall_time = now_s();
        $display("HOP %s: LOCK fell %.3f us after the hop", case_name, (fall_time - hop_time) * 1e6);
      end
      if (fell && !rose && LOCK === 1'b1) begin
        rose = 1;
        rise_time = now_s();
        $display("HOP %s: LOCK rose %.3f us after its fall", case_name, (rise_time - fall_time) * 1e6);
      end
      if (failed || rose || (fell && now_s() - fall_time > HOP_RELOCK_S)
          || (!fell && now_s() - hop_time > HOP_WATCH_S)) break;
    end
    if (!fell)
      check(!past_end, $sformatf("LOCK held for %.1f us after the %+.0f%% hop", HOP_WATCH_S * 1e6, 100.0 * share));
    else
      check(rose, either(rose, $sformatf("LOCK fell %.3f us after the %+.0f%% hop and rose %.3f us after its fall",
                                         (fall_time - hop_time) * 1e6, 100.0 * share, (rise_time - fall_time) * 1e6),
                         $sformatf("LOCK fell %.3f us after the %+.0f%% hop and was not back %.1f us after its fall (%s)",
                                   (fall_time - hop_time) * 1e6, 100.0 * share, (now_s() - fall_time) * 1e6,
                                   either(failed, "stopped at CAL_FAIL", "stopped at the limit"))));
    check(!failed, either(failed, $sformatf("CAL_FAIL %.3f us after the hop", (now_s() - hop_time) * 1e6), "no CAL_FAIL"));
    if (past_end)
      check(searched, $sformatf("band search after the hop: band %0d before, %0d at the end", band_before, band_now()));
    check(LOCK === 1'b1, "LOCK high at the end");
    ppm = error_ppm();
    check(ppm < PPM_LIMIT && ppm > -PPM_LIMIT, $sformatf("frequency error %.1f ppm at the end", ppm));
    check(dut.code > 0 && dut.code < 511, $sformatf("code %0d inside 1..510 at the end (%0d before the hop), band %0d",
                                                    dut.code, code_before, band_now()));
  endtask

  // RUN
  initial begin
    real top_hz, bottom_hz;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME");
    VDD = lookup("supply_nominal_v");
    // Beyond every band: 10% past band 7 at its top and band 0 at its bottom.
    top_hz    = 1.1 * 1e9 * lookup("ring_band7_ghz2") / 16.0;
    bottom_hz = 0.9 * 1e9 * lookup("ring_band0_ghz0") / 16.0;
    if      (case_name == "lock_187p5")     reference_hz = 187.5e6;
    else if (case_name == "lock_250")       reference_hz = 250e6;
    else if (case_name == "lock_281p25")    reference_hz = 281.25e6;
    else if (case_name == "boundary_271p9") reference_hz = 271.9e6;
    else if (case_name == "boundary_worst_seed") reference_hz = 1e9 * boundary_ghz(boundary_band()) / 16.0;
    else if (case_name == "hop_up" || case_name == "hop_down") reference_hz = HOP_HZ;
    else if (case_name == "hop_edge")       reference_hz = edge_hz();
    else if (case_name == "above_range")    reference_hz = top_hz;
    else if (case_name == "below_range")    reference_hz = bottom_hz;
    else if (case_name == "band_override" || case_name == "code_override" || case_name == "reset_mid_lock"
             || case_name == "missing_edge" || case_name == "supply_step")
      reference_hz = LOCKED_CASE_HZ;
    else $fatal(1, "logic_tb: unknown case %s", case_name);
    period = 1.0 / reference_hz;
    $display("CASE %s reference %.4f MHz", case_name, reference_hz / 1e6);
    if (case_name == "boundary_worst_seed")
      $display("BOUNDARY %s: bands %0d and %0d, %.4f and %.4f GHz at their ends", case_name, boundary_band(),
               boundary_band() + 1, lookup($sformatf("ring_band%0d_ghz2", boundary_band())),
               lookup($sformatf("ring_band%0d_ghz0", boundary_band() + 1)));
    if      (case_name == "above_range")    range_case(1);
    else if (case_name == "below_range")    range_case(2);
    else if (case_name == "band_override")  band_override_case();
    else if (case_name == "code_override")  code_override_case();
    else if (case_name == "reset_mid_lock") reset_mid_lock_case();
    else if (case_name == "missing_edge")   disturbance_case(0);
    else if (case_name == "supply_step")    disturbance_case(1);
    else if (case_name == "hop_up")         hop_case(HOP_SHARE, 0);
    else if (case_name == "hop_down")       hop_case(-HOP_SHARE, 0);
    else if (case_name == "hop_edge")       hop_case(edge_hop(), 1);
    else                                    lock_case();
    $display("MODEL_ASSERTIONS %s %0d", case_name, dut.checks.failures);
    $display("DONE %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
