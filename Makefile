# Larquant build and check targets

LOGIC_SOURCES = rtl/sequencer.sv rtl/column_logic.sv rtl/larquant_logic.sv
COSIM_SOURCES = $(LOGIC_SOURCES) rtl/larquant_cosim.sv

# The d_cosim image must come from the Icarus release of ngspice's libvvp (13.0 here). The older
# iverilog in /usr/bin writes images that the shim refuses, so /usr/local/bin must come first.
IVERILOG = iverilog -g2012 -Wall
YOSYS    = yosys

# Synthesis check: no latch before or after mapping, no driver conflict
LINT_SCRIPT = read_slang $(LOGIC_SOURCES) --top larquant_logic; \
	hierarchy -check -top larquant_logic; \
	proc; check -assert; \
	select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr; \
	synth -top larquant_logic -flatten; check -assert; \
	select -assert-none t:$$_DLATCH* t:$$_SR_*; \
	stat

.PHONY: setup rtl lint decks test convert16 signoff convert8 crosstalk late_band linearity16 long_runs hold_levels

PYTHON ?= python3

# Python packages the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@for tool in ngspice iverilog vvp yosys signoff; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done


rtl: build/rtl/larquant_cosim.vvp

build/rtl/larquant_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -s larquant_cosim -o $@ $(COSIM_SOURCES)

lint: $(LOGIC_SOURCES)
	mkdir -p build/logic
	$(YOSYS) -q -l build/logic/lint.log -p '$(LINT_SCRIPT)' > /dev/null
	@grep -A 40 'Printing statistics' build/logic/lint.log | tail -n 40

# Generated netlists and decks, from their scripts
decks:
	$(PYTHON) cells/staircase_dac.py
	$(PYTHON) benches/make_decks.py
	$(PYTHON) benches/make_ramp_deck.py

test: setup rtl
	$(PYTHON) -m pytest -q tests

# Main job: the sixteen-input conversion at typical, with its codes. The codes are printed
# even when a row is missed, and the target then ends with signoff's status.
convert16: setup rtl
	@status=0; signoff sim signoff/larquant.toml convert16 --corner tt || status=$$?; \
	grep -h "^codes" build/signoff/larquant.sim.convert16/spec/convert16/tt/post.log || echo "convert16: no codes"; \
	exit $$status

# Every configuration, as CI runs it
signoff: setup rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

# The channel bench of the corner rows and the hold stage's sweep over the levels, alone, as
# signoff runs them
convert8: setup rtl
	signoff sim signoff/larquant.toml convert8

# Channel runs that signoff run leaves out for CI time; the README records their figures.
# crosstalk: largest code change of columns 1 to 7, limit 0.25 LSB, at tt.
# linearity16: sixteen inputs at levels 1 to 17, each within 1 LSB of the line, at tt, with the
# bank on the brightest column and on column 0.
# late_band: 0 lost codes and 0 order errors at tt on each range.
crosstalk: setup rtl
	signoff sim signoff/larquant.toml crosstalk --corner tt

linearity16: setup rtl
	signoff sim signoff/larquant.toml linearity16 --corner tt --at follow_dark=0,1

late_band: setup rtl
	signoff sim signoff/larquant.toml late_band --corner tt --at range_b=0,1

long_runs: crosstalk linearity16 late_band

hold_levels: setup
	signoff sim signoff/larquant.toml hold_levels
