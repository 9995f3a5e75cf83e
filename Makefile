CORNER ?= tt
BLOCK ?= ring
CONFIG := signoff/rivclk.toml
PYTHON ?= python3
BUILD := build

CONTROLLER := rtl/thermometer.sv rtl/integrator.sv rtl/freq_count.sv rtl/band_search.sv rtl/lock_detect.sv \
	rtl/regs.sv rtl/sequencer.sv rtl/rivclk_ctrl.sv
INTEGRAL := rtl/thermometer.sv rtl/integrator.sv rtl/integral_top.sv

.PHONY: all rtl test loop loop-cost model bench signoff clean

all: rtl

# LOGIC BUILD
# The synthesis check fails on any latch as well as on check's own findings.
rtl: $(BUILD)/rtl/rivclk_ctrl.vvp $(BUILD)/rtl/rivclk_ctrl_synth.log $(BUILD)/rtl/integral_top.vvp

$(BUILD)/rtl/rivclk_ctrl.vvp: $(CONTROLLER)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s rivclk_ctrl $(CONTROLLER)

$(BUILD)/rtl/rivclk_ctrl_synth.log: $(CONTROLLER)
	mkdir -p $(dir $@)
	yosys -q -l $@.part -p "read_slang $(CONTROLLER); synth -top rivclk_ctrl; check -assert; \
		select -assert-none t:\$$_DLATCH* t:\$$dlatch*; stat"
	mv $@.part $@

$(BUILD)/rtl/integral_top.vvp: $(INTEGRAL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s integral_top $(INTEGRAL)

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# SIMULATION
# The summary line of signoff sim is cut short, so the loop's main figures are printed again from its log.
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	@grep -E '^(locked|settling_locked|transistor_count_ok|transistor_correction_ok|power_mw|quadrature_min_deg|quadrature_max_deg) =' \
		$(BUILD)/signoff/rivclk.sim.loop/spec/loop/$(CORNER)/command.log

# The model runs inside bench blocks, from the block parameters of the same run; its assertions fail the run.
model:
	signoff sim $(CONFIG) blocks --corner $(CORNER)
	@grep -E '^(lock_time_us|bw_min_mhz|bw_max_mhz|peaking_db|supply_ramp_locked|supply_ramp_code_excursion_lsb|model_[a-z_0-9]+) =' \
		$(BUILD)/signoff/rivclk.sim.blocks/spec/blocks/$(CORNER)/command.log

loop-cost:
	signoff sim $(CONFIG) loop_cost --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
