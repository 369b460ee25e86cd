# I/Q quadrature modulator
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LEAVES := quad_divider lo_driver iq_dac switch_quad out_buffer bias trim_dac carrier_sense
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LOGIC := build/logic/iqmod_logic.spice build/logic/iqmod_calibration.spice build/logic/iqmod_logic.v
CONFIG := signoff/iqmod.toml

# Simulations at once in the design attempts and the crossed DCLK sweep
JOBS ?= 2

.PHONY: all build netlist logic typical test unit signoff release duty dclk-phase crossed mismatch picture plots flow cost clean \
  buffer-attempts dac-attempts dclk-phase-crossed supply-split calibrate

all: build typical

build: netlist logic benches/tone.inc layout

netlist: $(NETLISTS)

logic: $(LOGIC)

# Run the typical whole-circuit bench
typical: build
	signoff sim $(CONFIG) ssb --corner tt

# xschem fails without a .xschem folder in HOME, so make one first
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

build/logic/iqmod_logic.json build/logic/iqmod_logic.v &: rtl/iqmod_logic.sv scripts/synth_logic.ys
	@mkdir -p build/logic
	cp $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/logic/tt.lib
	yosys -q -s scripts/synth_logic.ys -l build/logic/synth.log

build/logic/iqmod_logic.spice: build/logic/iqmod_logic.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice iqmod_logic $@

build/logic/iqmod_calibration.spice: build/logic/iqmod_logic.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice iqmod_calibration $@

benches/tone.inc: benches/codes.py
	$(PYTHON) benches/codes.py $@

# Mixer core layout, and the schematic that LVS matches it against
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/mixer_core.gds build/netlist/mixer_core.spice

# Magic keeps going after a script error, so the log must end with the written file
build/layout/mixer_core.gds: layout/mixer_core.tcl build/netlist/lo_driver.spice build/netlist/switch_quad.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl < /dev/null > build/layout/mixer_core.log 2>&1
	@grep -q '^wrote $@' build/layout/mixer_core.log || { tail -n 20 build/layout/mixer_core.log; rm -f $@; exit 1; }

build/netlist/mixer_core.spice: build/netlist/lo_driver.spice build/netlist/switch_quad.spice spice/mixer_core.spice
	cat $^ > $@

# Unit tests, then the whole sign-off
test: unit signoff

unit: build
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, the drawn core first; each must end PASS, or OPEN on pending items
CONFIGS := signoff/mixer_core.toml $(CONFIG) signoff/crossed.toml

signoff: build
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config | tee $$log; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: $$(tail -n 1 $$log)"; exit 1; }; \
	done

# The release bars on every configuration. Under --release signoff fails any open item that lacks
# out_of_reach, so OPEN there means that only rows recorded out of reach are unmet.
release: build
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/release-$$(basename $$config .toml).log; \
	  signoff run --release $$config | tee $$log; \
	done
	@for config in $(CONFIGS); do \
	  log=build/release-$$(basename $$config .toml).log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: $$(tail -n 1 $$log)"; exit 1; }; \
	done

# Recorded sweeps of what the locked benches hold fixed
duty: build
	scripts/record.sh duty signoff sim $(CONFIG) ssb --corner tt --samples 0 --at clk_duty=0.4975,0.5025 --out build/signoff/duty_tt
	scripts/record.sh duty-ss-cold signoff sim $(CONFIG) ssb --corner ss_cold --samples 0 --at clk_duty=0.4975,0.5025 --out build/signoff/duty_ss_cold

# DCLK rising edge at five points of the 2.5 ns LO period
dclk-phase: build
	scripts/record.sh dclk-phase signoff sim $(CONFIG) ssb --corner tt --samples 0 \
	  --at dclk_delay=0.3125e-9,0.8125e-9,1.3125e-9,1.8125e-9,2.3125e-9 --out build/signoff/dclk_phase

# The same five points at the two crossed passive corners
dclk-phase-crossed: build
	for corner in ff_hot_rc_high ss_cold_rc_low; do \
	  scripts/record.sh dclk-phase-$$corner signoff sim scripts/crossed.toml ssb --corner $$corner --samples 0 -j $(JOBS) \
	    --at dclk_delay=0.3125e-9,0.8125e-9,1.3125e-9,1.8125e-9,2.3125e-9 --out build/signoff/dclk_phase_$$corner; \
	done

# Picture of the drawn core for the README, made by hand after a layout change
PYTHON_EXE ?= python3
picture: build/layout/mixer_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/mixer_core_layout.png

# Datasheet plots from the runs of the last sign-off, made by hand after `make signoff`
plots:
	$(PYTHON) scripts/datasheet_plots.py --runs build/signoff/iqmod/spec --out doc/plots

# The logic through the stock OpenROAD flow on its own, outside the sign-off run
flow: build/logic/iqmod_logic.v
	bash scripts/logic_flow.sh

# Block benches once at the crossings of process, supply, temperature and passives
CROSSED := ss_hot_lv ff_cold_hv ff_hot_lv sf fs ss_cold_rc_low ff_hot_rc_high
BLOCK_BENCHES := divider lo_edges switch_ron dac_op bias_start buffer

crossed: build
	for corner in $(CROSSED); do \
	  scripts/record.sh crossed-$$corner signoff sim scripts/crossed.toml $(BLOCK_BENCHES) \
	    --corner $$corner --samples 0 -j 6 --out build/signoff/crossed_$$corner; \
	done

# Three designs of out_buffer on the buffer bench, each in a project copy under build/variants
BUFFER_ATTEMPTS := buffer-first-cut buffer-today buffer-wide

buffer-attempts: build
	for variant in $(BUFFER_ATTEMPTS); do \
	  $(PYTHON) scripts/variant.py scripts/variants/$$variant.toml build/variants/$$variant || exit 1; \
	  scripts/record.sh $$variant scripts/in_copy.sh build/variants/$$variant \
	    signoff sim signoff/iqmod.toml buffer --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) \
	    --out build/signoff/$$variant; \
	done

# Loads of iq_dac against the reconstruction pole window, at the sign-off and crossed passive corners
DAC_ATTEMPTS := dac-load-junction-40 dac-load-junction-55 dac-load-junction-centred
POLE_CORNERS := tt,ss_cold,ff_hot,ff_hot_rc_high,ss_cold_rc_low

dac-attempts: build
	for variant in $(DAC_ATTEMPTS); do \
	  $(PYTHON) scripts/variant.py scripts/variants/$$variant.toml build/variants/$$variant || exit 1; \
	  scripts/record.sh $$variant scripts/in_copy.sh build/variants/$$variant \
	    signoff sim scripts/crossed.toml dac_op --corner $(POLE_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/signoff/$$variant; \
	done
	scripts/record.sh dac-load-junction-centred-crossed scripts/in_copy.sh build/variants/dac-load-junction-centred \
	  signoff sim scripts/crossed.toml dac_op --corner ss_hot_lv,ff_cold_hv,ff_hot_lv,sf,fs --samples 0 -j $(JOBS) \
	  --out build/signoff/dac-load-junction-centred-crossed

# Supply current of each block at tt from one ssb run, before and after the buffer's current was cut
supply-split: build
	for variant in supply-split-before supply-split; do \
	  $(PYTHON) scripts/variant.py scripts/variants/$$variant.toml build/variants/$$variant || exit 1; \
	  scripts/record.sh $$variant scripts/in_copy.sh build/variants/$$variant \
	    signoff sim $(CONFIG) ssb --corner tt --samples 0 --out build/signoff/$$variant; \
	done

# One whole calibration on transistors at tt, on the first mismatch sample, against the model's
calibrate: build
	scripts/record.sh calibrate signoff sim scripts/calibrate.toml calibrate --corner tt --samples 1 \
	  --out build/signoff/calibrate

# The ssb bench with 32 mismatch samples at the two extreme corners
mismatch: build
	scripts/record.sh mismatch-ss-cold signoff sim $(CONFIG) ssb --corner ss_cold --samples 32 -j 8 \
	  --out build/signoff/mismatch_ss_cold
	scripts/record.sh mismatch-ff-hot signoff sim $(CONFIG) ssb --corner ff_hot --samples 32 -j 8 \
	  --out build/signoff/mismatch_ff_hot

clean:
	rm -rf build spec
