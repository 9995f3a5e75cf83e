CORNER ?= tt
BLOCK ?= ring
CONFIG := signoff/rivclk.toml
PYTHON ?= python3
BUILD := build

CONTROLLER := rtl/thermometer.sv rtl/integrator.sv rtl/freq_count.sv rtl/band_search.sv rtl/lock_detect.sv rtl/ref_watchdog.sv \
	rtl/regs.sv rtl/sequencer.sv rtl/rivclk_ctrl.sv

.PHONY: all setup rtl test loop loop-cost model model-sweep logic noise noise-doc bench bands bands-doc signoff cost clean

all: rtl

# PYTHON PACKAGES
# make test and make loop start here, so a fresh machine needs nothing else.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# LOGIC BUILD
# The synthesis check fails on any latch as well as on check's own findings.
rtl: $(BUILD)/rtl/rivclk_ctrl.vvp $(BUILD)/rtl/rivclk_ctrl_synth.log

$(BUILD)/rtl/rivclk_ctrl.vvp: $(CONTROLLER)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s rivclk_ctrl $(CONTROLLER)

$(BUILD)/rtl/rivclk_ctrl_synth.log: $(CONTROLLER)
	mkdir -p $(dir $@)
	yosys -q -l $@.part -p "read_slang $(CONTROLLER); synth -top rivclk_ctrl; check -assert; \
		select -assert-none t:\$$_DLATCH* t:\$$dlatch*; stat"
	mv $@.part $@

# TESTS
test: setup rtl
	$(PYTHON) -m pytest -q tests

# SIMULATION
# The summary line of signoff sim is cut short, so the loop's main figures are printed again from its log.
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)
	@grep -E '^(locked|settling_locked|transistor_count_ok|transistor_correction_ok|power_mw|quadrature_min_deg|quadrature_max_deg) =' \
		$(BUILD)/signoff/rivclk.sim.loop/spec/loop/$(CORNER)/command.log

# The model runs inside bench blocks, from the block parameters of the same run; its assertions fail the run.
model:
	signoff sim $(CONFIG) blocks --corner $(CORNER)
	@grep -E '^(lock_time_[a-z_]+|bw_min_mhz|bw_max_mhz|peaking_db|supply_ramp_locked|supply_ramp_code_excursion_lsb|model_[a-z_0-9]+) =' \
		$(BUILD)/signoff/rivclk.sim.blocks/spec/blocks/$(CORNER)/command.log

# The model's whole sweeps at a corner from a bench blocks run's parameters (make model first): noiseless and
# noisy cold starts over the reference range and the jitter transfer over the sigma sweep, two workers.
# tests/cases/take_noise_sweep.py records the tables that bench blocks takes its worst points from.
SWEEP_PARAMETERS ?= $(BUILD)/signoff/rivclk.sim.blocks/spec/blocks/$(CORNER)/model_parameters.txt

model-sweep: setup
	$(PYTHON) -m benches.model --corner $(CORNER) --parameters $(SWEEP_PARAMETERS) --out $(BUILD)/model_sweep/$(CORNER)

# The self-checking cases around the model and the reset test; the flow part of make logic is not built.
logic:
	signoff sim $(CONFIG) logic --corner tt
	@grep -E '^(# (FAIL|listed miss).*|failures|listed_miss_failures|cases|unknown_outputs) ?' \
		$(BUILD)/signoff/rivclk.sim.logic/spec/logic/tt/command.log

# The random-jitter estimate at 4 GHz. noise-doc also copies its phase-noise plot to doc/.
NOISE_DIR = $(BUILD)/signoff/rivclk.sim.noise/spec/noise/$(CORNER)

noise: setup
	signoff sim $(CONFIG) noise --corner $(CORNER)
	@grep -E '^(rj_[a-z_]+|sigma_sampler_ps|sampler_jitter_ps|bandwidth_hz|peaking_db|proportional_crossover_hz|integral_zero_hz|ring_walk_[a-z_0-9]+|flicker_corner_[a-z_]+|phase_noise_[a-z_0-9]+) =' \
		$(NOISE_DIR)/command.log

noise-doc: noise
	cp $(NOISE_DIR)/phase_noise.png doc/phase_noise.png

loop-cost:
	signoff sim $(CONFIG) loop_cost --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

# Every band and DAC code. bands-doc also copies its tuning-curve plot to doc/.
BANDS_DIR = $(BUILD)/signoff/rivclk.sim.bands/spec/bands/$(CORNER)

bands:
	signoff sim $(CONFIG) bands --corner $(CORNER)
	@grep -E '^(fmin_ghz|fmax_ghz|overlap_pct|vreg_code0_v|vreg_code511_v|dnl_worst_lsb|monotonic) =' $(BANDS_DIR)/command.log

bands-doc: bands
	cp $(BANDS_DIR)/tuning_curves.png doc/tuning_curves.png

signoff:
	signoff run $(CONFIG)

# CPU and wall time of every run of the last signoff run, by bench, corner and purpose, and in runs of the
# yardstick (bench ring's nominal deck at tt, one ngspice process), which runs first.
NAME = $(basename $(notdir $(CONFIG)))

cost:
	signoff sim $(CONFIG) yardstick --corner tt
	$(PYTHON) -m benches.cost $(BUILD)/signoff/$(NAME) --yardstick $(BUILD)/signoff/$(NAME).sim.yardstick/spec/yardstick/tt

clean:
	rm -rf $(BUILD)
