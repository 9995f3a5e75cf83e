// Behavioural ring, divider, sampler and proportional path around rivclk_ctrl's ports.
// Ring frequency: band centres F0 * RATIO^band, each band +-SPAN/2 over the DAC codes, linear in the code.
// The proportional path pulls the frequency by PROPORTIONAL times the DIV phase lead in periods while PUMP_EN is high.

real  ref_mhz = 250.0;
real  ring_scale = 1.0;         // drift of the whole ring
real  band_zero_ghz = 2.8;
real  band_ratio = 1.12;
real  band_span = 0.256;        // 500 ppm a DAC LSB
real  proportional = 0.2;
real  last_ref_rise = 0.0, phase_lead = 0.0;
int   drop_edges = 0;           // DIV8 rising edges to swallow, for slips

logic refclk = 1'b1, div8 = 1'b0, div = 1'b0, bb = 1'b0;

function automatic real ref_period_ps();
  return 1.0e6 / ref_mhz;
endfunction

function automatic int band_of(logic [6:0] lines);
  return 7 - $countones(lines);
endfunction

function automatic logic [1:0] table_trim(int band_number);
  return band_number < 3 ? 2'd3 : band_number == 3 ? 2'd2 : band_number < 6 ? 2'd1 : 2'd0;
endfunction

function automatic int dac_of(logic [30:0] therm_lines, logic [3:0] bin_lines);
  return 16 * $countones(therm_lines) + bin_lines;
endfunction

function automatic real band_ghz(int band_number, int dac);
  return ring_scale * band_zero_ghz * band_ratio ** band_number * (1.0 + band_span * (dac - 256) / 512.0);
endfunction

always #(ref_period_ps() / 2.0) refclk = ~refclk;

always @(posedge refclk) begin
  last_ref_rise = $realtime;
  bb <= div;   // DIV high at the REF rising edge: DIV leads
end

always @(posedge div8) div = ~div;

real early, ghz;

always @(posedge div) begin
  early = $realtime - last_ref_rise;
  if (early > ref_period_ps() / 2.0) early -= ref_period_ps();
  phase_lead = -early;
end

// DIV8 runs at an eighth of the ring while BIAS_EN is high; the includer declares bias_en, pump_en,
// band_lines, therm and bin.
always begin
  if (bias_en !== 1'b1) @(posedge bias_en);
  ghz = band_ghz(band_of(band_lines), dac_of(therm, bin));
  if (pump_en === 1'b1) ghz *= 1.0 - proportional * phase_lead / ref_period_ps();
  #(4000.0 / ghz);
  // A swallowed rising edge keeps DIV8 low for one more period.
  if (!div8 && drop_edges > 0) begin
    drop_edges--;
    #(4000.0 / ghz);
  end else
    div8 = ~div8;
end
