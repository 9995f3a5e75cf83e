// Self-checking testbench of rivclk_ctrl around a behavioural ring: start-up, band choice, lock, failures, registers.
`timescale 1ps / 1fs

module rivclk_ctrl_tb;

  localparam real LOCK_BUDGET_US = 5.0;

  // PUMP_EN rises at this falling edge after RST_N rises, counted from the RTL with the default
  // parameters: 2 synchroniser edges, the start slot of 80, one edge to start the band search, three
  // trials of BAND_SETTLE 4 and a count of 42 (window 32, drain 8, one edge each for the counter's start
  // and done), an end-code slot of 56 and a count of 74 (window 64), one edge for done to the
  // sequencer, two coarse trials of COARSE_SETTLE 24 and a count of 42, and the PUMP_EN register.
  localparam int PUMP_CYCLE = 2 + 80 + 1 + 3 * (4 + 42) + 56 + 74 + 1 + 2 * (24 + 42) + 1;

  // From a PRESET the start slot ends at edge 2 + 80 and the integrator loads the register code one
  // edge later, with PUMP_EN. The code holds 12 cycles, then walks at 1/8 LSB a cycle for 192 cycles at
  // most (two more when turns fall on its last cycles), then one or two detection windows of 128 and
  // the LOCK register.
  localparam int PRESET_PUMP_CYCLE = 2 + 80 + 1;
  localparam int PRESET_LOCK_LATEST = PRESET_PUMP_CYCLE + 12 + 192 + 2 + 2 * 128 + 1;

  logic        rst_n;
  logic        bias_en, pump_en, lock, cal_fail, reg_we;
  logic [1:0]  trim;
  logic [6:0]  band_lines;
  logic [30:0] therm;
  logic [3:0]  bin, reg_addr;
  logic [15:0] reg_wdata, reg_rdata;

  `include "ring_model.svh"

  rivclk_ctrl dut (
      .REFCLK(refclk), .RST_N(rst_n), .BB(bb), .DIV8(div8),
      .BIAS_EN(bias_en), .PUMP_EN(pump_en), .TRIM(trim), .BAND(band_lines), .THERM(therm), .BIN(bin),
      .LOCK(lock), .CAL_FAIL(cal_fail),
      .REG_ADDR(reg_addr), .REG_WDATA(reg_wdata), .REG_WE(reg_we), .REG_RDATA(reg_rdata)
  );

  `include "tally.svh"

  // HELPERS
  int cycle = 0;
  always @(negedge refclk) cycle++;

  task automatic reset_chip(real mhz);
    ref_mhz = mhz;
    ring_scale = 1.0;
    drop_edges = 0;
    reg_we = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 16'd0;
    @(posedge refclk);
    #1 rst_n = 1'b0;
    tick(3);
    @(posedge refclk);
    #1 rst_n = 1'b1;
    cycle = 0;
  endtask

  // The register port works from the third falling edge after RST_N rises.
  task automatic reset_for_registers(real mhz);
    reset_chip(mhz);
    tick(2);
  endtask

  task automatic write(logic [3:0] address, logic [15:0] data);
    @(posedge refclk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    tick();
    reg_we = 1'b0;
  endtask

  task automatic read(logic [3:0] address, output logic [15:0] data);
    @(posedge refclk);
    reg_addr = address;
    tick();
    data = reg_rdata;
  endtask

  // Cycles from reset release until LOCK or CAL_FAIL rises, or limit.
  task automatic run_until_status(int limit, output int cycles);
    while (cycle < limit && lock !== 1'b1 && cal_fail !== 1'b1) tick();
    cycles = cycle;
  endtask

  function automatic int budget_cycles();
    return int'($floor(LOCK_BUDGET_US * ref_mhz));
  endfunction

  function automatic real target_ghz();
    return 16.0 * ref_mhz / 1000.0;
  endfunction

  // A band reaches the target at both end codes with a reserve of counts out of 128.
  function automatic bit band_fits(int band_number, real counts);
    band_fits = band_ghz(band_number, 0) * (1.0 + counts / 128.0) <= target_ghz()
             && band_ghz(band_number, 511) * (1.0 - counts / 128.0) >= target_ghz();
  endfunction

  // Reachable: some band fits with the reserve of 2 counts and one more for the count's step.
  // Unreachable: no band reaches the target at all. Between the two either outcome is right.
  function automatic int reach(real counts);
    reach = 0;
    for (int b = 0; b < 8; b++) reach |= band_fits(b, counts);
  endfunction

  // LOCKED LOOP CHECKS
  // LOCK held for 1000 cycles, the ring within 0.1% of the target, pump on, no CAL_FAIL.
  task automatic hold_lock(string label);
    int drops = 0;
    real worst = 0.0;
    for (int n = 0; n < 1000; n++) begin
      tick();
      if (lock !== 1'b1) drops++;
    end
    // The dithered code moves one LSB (500 ppm), so the mean frequency is judged.
    for (int n = 0; n < 256; n++) begin
      tick();
      worst += band_ghz(band_of(band_lines), dac_of(therm, bin)) / target_ghz() / 256.0;
    end
    worst = worst > 1.0 ? worst - 1.0 : 1.0 - worst;
    expect_true(drops == 0, $sformatf("%s: LOCK low in %0d of 1000 cycles after lock", label, drops));
    expect_true(worst < 1.0e-3, $sformatf("%s: mean frequency error %.3g%% after lock", label, 100.0 * worst));
    expect_true(pump_en === 1'b1 && cal_fail === 1'b0, $sformatf("%s: pump off or CAL_FAIL while locked", label));
  endtask

  initial run();

  task automatic run();
    int cycles, first_band, pump_cycle, lock_cycle;
    logic [15:0] word;
    int worst_cycles = 0;
    real worst_mhz = 0.0, worst_us = 0.0;

    // RESET
    begin_test("outputs at their reset values without a clock edge");
    rst_n = 1'b1;
    reg_we = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 16'd0;
    #(ref_period_ps() / 8) rst_n = 1'b0;
    #1;
    expect_true(bias_en === 1'b0 && pump_en === 1'b0 && lock === 1'b0 && cal_fail === 1'b0, "status and enables");
    expect_true(band_lines === 7'b1110000 && trim === 2'd1, $sformatf("BAND %b TRIM %b", band_lines, trim));
    expect_true(dac_of(therm, bin) == 256 && !$isunknown(therm) && !$isunknown(bin), "DAC lines not at code 256");
    expect_true(reg_rdata === 16'd0, "REG_RDATA");
    end_test();

    // NORMAL START-UP
    for (int i = 0; i < 3; i++) begin
      automatic real mhz = i == 0 ? 187.5 : i == 1 ? 250.0 : 281.25;

      begin_test($sformatf("start-up at %.2f MHz: bias, searches with the pump off, lock within 5 us", mhz));
      reset_chip(mhz);
      pump_cycle = 0;
      tick();
      tick(2);
      expect_true(bias_en === 1'b0, "BIAS_EN high before the fourth falling edge after release");
      tick();
      expect_true(bias_en === 1'b1, "BIAS_EN low after the fourth falling edge");
      while (cycle < 2000 && lock !== 1'b1 && cal_fail !== 1'b1) begin
        tick();
        if (pump_en === 1'b1 && pump_cycle == 0) pump_cycle = cycle;
      end
      lock_cycle = cycle;
      $display("  %.2f MHz: band %0d, pump on at cycle %0d, LOCK at cycle %0d (%.2f us)",
               mhz, band_of(band_lines), pump_cycle, lock_cycle, lock_cycle * ref_period_ps() / 1.0e6);
      expect_true(lock === 1'b1 && cal_fail === 1'b0, "no LOCK");
      expect_true(pump_cycle == PUMP_CYCLE, $sformatf("PUMP_EN high at cycle %0d, not %0d", pump_cycle, PUMP_CYCLE));
      expect_true(band_fits(band_of(band_lines), 1.0), $sformatf("band %0d lacks the reserve", band_of(band_lines)));
      expect_true(lock_cycle < budget_cycles(), $sformatf("LOCK after %0d cycles", lock_cycle));
      expect_true(trim === table_trim(band_of(band_lines)), "TRIM not from the table");
      hold_lock($sformatf("%.2f MHz", mhz));
      end_test();
    end

    // EVERY BAND BOUNDARY
    // References from 150 to 440 MHz by 5 MHz: reachable ones lock in a band with reserve, the others fail.
    // Lock time is judged against 5 us inside the specification's 187.5 to 281.25 MHz.
    begin_test("reference sweep across every band boundary and out of range");
    for (int k = 0; k <= 58; k++) begin
      automatic real mhz = 150.0 + 5.0 * k;

      reset_chip(mhz);
      run_until_status(2500, cycles);
      if (reach(3.0)) begin
        expect_true(lock === 1'b1 && cal_fail === 1'b0, $sformatf("%.1f MHz: no lock (band %0d)", mhz, band_of(band_lines)));
        expect_true(band_fits(band_of(band_lines), 1.0), $sformatf("%.1f MHz: band %0d lacks the reserve", mhz, band_of(band_lines)));
        if (mhz >= 187.5 && mhz <= 281.25)
          expect_true(cycles < budget_cycles(), $sformatf("%.1f MHz: LOCK after %0d cycles", mhz, cycles));
        if (mhz >= 187.5 && mhz <= 281.25 && cycles / mhz > worst_us) begin
          worst_cycles = cycles;
          worst_mhz = mhz;
          worst_us = cycles / mhz;
        end
      end else if (!reach(0.0))
        expect_true(cal_fail === 1'b1 && lock === 1'b0, $sformatf("%.1f MHz unreachable, no CAL_FAIL", mhz));
      else
        expect_true(cal_fail !== lock, $sformatf("%.1f MHz at the edge of the range: LOCK %b CAL_FAIL %b", mhz, lock, cal_fail));
    end
    $display("  longest reset to LOCK from 187.5 to 281.25 MHz: %0d cycles (%.2f us) at %.1f MHz", worst_cycles, worst_us, worst_mhz);
    end_test();

    // FAILURES
    begin_test("reference above the range: CAL_FAIL, cause band 7, held");
    reset_chip(460.0);
    run_until_status(2000, cycles);
    expect_true(cal_fail === 1'b1 && lock === 1'b0 && pump_en === 1'b0, "no CAL_FAIL");
    expect_true(band_of(band_lines) == 7, "band not 7");
    read(4'h4, word);
    expect_true(word[11:10] == 2'd1 && word[15:12] == 4'd6, $sformatf("STATUS %h", word));
    tick(3000);
    expect_true(cal_fail === 1'b1 && lock === 1'b0, "CAL_FAIL not held");
    end_test();

    begin_test("reference below the range: CAL_FAIL, cause band 0");
    reset_chip(140.0);
    run_until_status(2000, cycles);
    expect_true(cal_fail === 1'b1 && lock === 1'b0, "no CAL_FAIL");
    expect_true(band_of(band_lines) == 0, "band not 0");
    read(4'h4, word);
    expect_true(word[11:10] == 2'd2, $sformatf("STATUS %h", word));
    end_test();

    // A slip window counts 64 +- 1 at lock and reads a slip at 2 counts off. Three REF cycles of DIV
    // lost (6 DIV8 edges) leave one window at least 3 counts short however the windows fall; one cycle
    // lost can read 63 and pass.
    begin_test("slip loses lock, and the loop locks again");
    reset_chip(250.0);
    run_until_status(2000, cycles);
    tick(100);
    drop_edges = 6;
    cycles = 0;
    while (lock === 1'b1 && cycles < 100) begin
      tick();
      cycles++;
    end
    expect_true(lock === 1'b0, "LOCK held through a slip");
    run_until_status(cycle + 1000, cycles);
    expect_true(lock === 1'b1 && cal_fail === 1'b0, "no LOCK again after the slip");
    end_test();

    // DRIFT PAST THE DAC'S REACH
    // From a preset near code 20 the ring drifts fast, which tracking follows down to code 0. The rail
    // sends the loop back to the band search once; a band below that reaches locks, and LOCK clears the
    // rail. A drift faster than the 1/128-LSB gear follows leaves no LOCK after the search, and the
    // second rail is CAL_FAIL cause rail. In band 0 no band reaches, and the search fails.
    for (int i = 0; i < 3; i++) begin
      automatic real ppm = i == 1 ? 30.0 : 1.0;
      automatic int  from_band = i == 2 ? 0 : 3;
      int searches, locks_after;
      logic last_pump, last_lock;

      if (i == 0) begin_test("drift past code 0 at 1 ppm a cycle: band search, LOCK in the band below");
      if (i == 1) begin_test("drift past code 0 at 30 ppm a cycle: band search, no LOCK, CAL_FAIL cause rail at the second rail");
      if (i == 2) begin_test("drift past code 0 in band 0: band search, CAL_FAIL cause band 0");
      reset_for_registers(250.0);
      ring_scale = 1.1529 * 1.12 ** (3 - from_band);
      write(4'h1, 16'(from_band));
      write(4'h2, 16'd30);
      write(4'h0, 16'h0001);
      run_until_status(2000, cycles);
      expect_true(lock === 1'b1, "no LOCK near code 20");
      // The pump turning off without CAL_FAIL marks each band search; LOCK rising after one is counted.
      {searches, locks_after} = '0;
      last_pump = pump_en;
      last_lock = lock;
      while (cal_fail !== 1'b1 && cycle < 40000 && !(i == 0 && locks_after > 0 && cycle > 30000)) begin
        tick();
        ring_scale *= 1.0 + ppm * 1.0e-6;
        if (last_pump === 1'b1 && pump_en === 1'b0 && cal_fail === 1'b0) searches++;
        if (last_lock === 1'b0 && lock === 1'b1 && searches > 0) locks_after++;
        last_pump = pump_en;
        last_lock = lock;
      end
      expect_true(searches == 1, $sformatf("%0d band searches after the rail", searches));
      read(4'h4, word);
      if (i == 0) begin
        expect_true(cal_fail === 1'b0 && locks_after == 1 && band_of(band_lines) == 2,
                    $sformatf("CAL_FAIL %b, %0d LOCKs after the search, band %0d", cal_fail, locks_after, band_of(band_lines)));
        expect_true(trim === table_trim(2), "TRIM not from the table in band 2");
        hold_lock("band 2 after the drift");
      end else begin
        expect_true(cal_fail === 1'b1 && lock === 1'b0 && pump_en === 1'b0 && locks_after == 0,
                    $sformatf("CAL_FAIL %b LOCK %b PUMP_EN %b, %0d LOCKs after the search", cal_fail, lock, pump_en, locks_after));
        expect_true(dac_of(therm, bin) <= 1, $sformatf("DAC code %0d at CAL_FAIL", dac_of(therm, bin)));
        expect_true(word[11:10] == (i == 1 ? 2'd3 : 2'd2) && word[15:12] == 4'd6, $sformatf("STATUS %h", word));
        expect_true(band_of(band_lines) == (i == 1 ? 2 : 0), $sformatf("band %0d at CAL_FAIL", band_of(band_lines)));
      end
      end_test();
    end

    // REGISTER MODES
    begin_test("preset: band and code from the registers, tracking from the preset code, trim from the table");
    reset_for_registers(250.0);
    write(4'h1, 16'd3);
    write(4'h2, 16'd290);
    write(4'h0, 16'h0001);
    while (cycle < PRESET_PUMP_CYCLE - 1) begin
      tick();
      expect_true(pump_en === 1'b0, $sformatf("PUMP_EN high at cycle %0d, in the start slot", cycle));
    end
    tick();
    expect_true(band_of(band_lines) == 3 && dac_of(therm, bin) == 290 && pump_en === 1'b1 && trim === table_trim(3),
                $sformatf("band %0d code %0d pump %b trim %0d at the end of the start slot", band_of(band_lines),
                          dac_of(therm, bin), pump_en, trim));
    for (int n = 0; n < 12; n++) begin
      expect_true(dac_of(therm, bin) == 290, $sformatf("code %0d at cycle %0d of the hold", dac_of(therm, bin), n));
      tick();
    end
    // The first 1/8-LSB step, read back one edge after it.
    read(4'h5, word);
    expect_true(word == 16'(290 << 7) + 16'd16 || word == 16'(290 << 7) - 16'd16, $sformatf("level %h after the hold", word));
    run_until_status(2000, cycles);
    expect_true(lock === 1'b1 && cycles <= PRESET_LOCK_LATEST, $sformatf("LOCK at cycle %0d from the preset, latest %0d", cycles, PRESET_LOCK_LATEST));
    $display("  preset at 250 MHz: LOCK at cycle %0d", cycles);
    end_test();

    begin_test("forced band and code: open loop, pump off, no lock");
    reset_for_registers(250.0);
    write(4'h1, 16'h8005);
    write(4'h2, 16'h8000 | 16'd100);
    write(4'h3, 16'h8003);
    tick(2);
    expect_true(band_of(band_lines) == 5 && dac_of(therm, bin) == 100 && trim === 2'd3, "forces not on the outputs at once");
    tick(1000);
    expect_true(band_of(band_lines) == 5 && dac_of(therm, bin) == 100 && pump_en === 1'b0 && lock === 1'b0 && cal_fail === 1'b0,
                "open loop left its settings");
    read(4'h4, word);
    expect_true(word[15:12] == 4'd7 && word[6:4] == 3'd5 && word[9:8] == 2'd3, $sformatf("STATUS %h", word));
    end_test();

    begin_test("restart: the sequence runs again from the start slot");
    write(4'h1, 16'd0);
    write(4'h2, 16'd0);
    write(4'h3, 16'd0);
    write(4'h0, 16'h0002);
    cycle = 0;
    tick(2);
    expect_true(pump_en === 1'b0 && band_of(band_lines) == 4, "restart left the pump on or the band");
    run_until_status(2000, cycles);
    expect_true(lock === 1'b1 && band_of(band_lines) == 4, $sformatf("after restart: lock %b band %0d", lock, band_of(band_lines)));
    read(4'h5, word);
    expect_true(word[15:7] == 9'(dac_of(therm, bin)) || word[15:7] + 1 == 9'(dac_of(therm, bin)), "LEVEL read-back");
    read(4'h0, word);
    expect_true(word == 16'd0, "restart bit reads back");
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  endtask

endmodule
