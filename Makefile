# I/Q quadrature modulator
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LEAVES := quad_divider lo_driver iq_dac switch_quad out_buffer bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LOGIC := build/logic/iqmod_logic.spice build/logic/iqmod_logic.v
CONFIG := signoff/iqmod.toml

.PHONY: all build netlist logic typical test unit signoff duty dclk-phase cost clean

all: build typical

build: netlist logic benches/tone.inc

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

benches/tone.inc: benches/codes.py
	$(PYTHON) benches/codes.py $@

# Unit tests, then the whole sign-off
test: unit signoff

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Recorded sweeps of what the locked benches hold fixed
duty: build
	scripts/record.sh duty signoff sim $(CONFIG) ssb --corner tt --samples 0 --at clk_duty=0.4975,0.5025 --out build/signoff/duty_tt
	scripts/record.sh duty-ss-cold signoff sim $(CONFIG) ssb --corner ss_cold --samples 0 --at clk_duty=0.4975,0.5025 --out build/signoff/duty_ss_cold

# DCLK rising edge at five points of the 2.5 ns LO period
dclk-phase: build
	scripts/record.sh dclk-phase signoff sim $(CONFIG) ssb --corner tt --samples 0 \
	  --at dclk_delay=0.3125e-9,0.8125e-9,1.3125e-9,1.8125e-9,2.3125e-9 --out build/signoff/dclk_phase

clean:
	rm -rf build spec
