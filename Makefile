# bulrail build, simulation and tests

PYTHON ?= python3
CONFIG := signoff/bulrail.toml
BUILD := build
TOOLS := ngspice iverilog vvp signoff $(PYTHON)

.PHONY: all tools rtl generated layout extracted decoder flow pytest signoff sim gm-methods crossings recovery-corners sensitivity test-target datasheet test clean

all: rtl

# fail loudly on a missing tool or package
tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "make: missing tool '$$tool'; install it (see README)" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, pytest, klayout.db, matplotlib" 2>/dev/null || { echo "make: missing Python package numpy, pytest, klayout or matplotlib; run: $(PYTHON) -m pip install numpy pytest klayout matplotlib" >&2; exit 1; }
	@echo "tools: $(TOOLS), numpy, pytest, klayout, matplotlib found"

# decoder compiled for ngspice's d_cosim (Icarus)
rtl: $(BUILD)/rref_decoder.vvp

$(BUILD)/rref_decoder.vvp: rtl/rref_decoder.sv rtl/rref_decoder_cosim.sv | tools
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s rref_decoder_cosim rtl/rref_decoder_cosim.sv rtl/rref_decoder.sv

# generated netlists must equal what their generators type out now
generated: | tools
	@mkdir -p $(BUILD)/generated
	$(PYTHON) benches/codes.py --out $(BUILD)/generated/codes.sp
	diff -u benches/codes.sp $(BUILD)/generated/codes.sp
	$(PYTHON) cells/rref.py --out $(BUILD)/generated/rref.spice
	diff -u cells/rref.spice $(BUILD)/generated/rref.spice
	diff -u cells/rref_taps.spice $(BUILD)/generated/rref_taps.spice
	@echo "generated: benches/codes.sp, cells/rref.spice and cells/rref_taps.spice match their generators"

# drawn leaf cells, into build/gds (never committed)
layout: | tools
	$(PYTHON) layout/core.py --out $(BUILD)/gds
	$(PYTHON) layout/rref.py --out $(BUILD)/gds

# each drawn leaf's extracted view for the amplifier's benches: Magic's netlist with its fingers merged
extracted: layout
	signoff extract signoff/pairs.toml pairs
	signoff extract signoff/comparator.toml comparator
	signoff extract signoff/rref.toml rref
	for cell in pairs comparator rref; do \
	  $(PYTHON) layout/merge.py $(BUILD)/extracted/$$cell.spice --out $(BUILD)/extracted/$$cell.merged.spice || exit 1; \
	done

# self-checking decoder testbench in Icarus
decoder: | tools
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/rref_decoder_tb.vvp -s rref_decoder_tb tb/rref_decoder_tb.sv rtl/rref_decoder.sv
	vvp -n $(BUILD)/rref_decoder_tb.vvp

# the decoder through the kit's stock OpenROAD flow into build/flow, with its violations and slack
flow:
	$(PYTHON) flow/flow.py

# the project's own tests
pytest: | tools
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration in signoff/
signoff: rtl layout extracted
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# main job: the gm sweeps and the follower at typical, figures only
sim: tools extracted
	$(PYTHON) benches/typical.py --out $(BUILD)/typical

# corners that the specification's ranges allow beyond the locked ones, run once outside CI
crossings: rtl extracted
	signoff sim benches/crossings.toml gm gmloop quiescent follower startup --corner ss_cold_hv,ff_hot_lv,ss_cold_hv_reslow,ff_hot_lv_reshigh -j 2 --out $(BUILD)/crossings
	@cat $(BUILD)/crossings/spec/table.md

# the full-range step over the IBIAS range and every range code at all five corners (CI runs ss_cold), run by hand
recovery-corners: rtl extracted
	signoff sim signoff/bulrail.toml recovery_bias --corner tt,ss_cold,ff_hot,ss_cold_reslow,ff_hot_reshigh -j 5 --out $(BUILD)/recovery_corners
	@cat $(BUILD)/recovery_corners/spec/recovery_bias/*/command.log 2>/dev/null | grep -v '^running' || true

# the gm bench's transient sweep against the small-signal method at typical, run by hand
gm-methods: tools extracted
	$(PYTHON) benches/gm_methods.py --out $(BUILD)/gm_methods

# gmT's mismatch sensitivity of every loop device at typical, run by hand
sensitivity: rtl extracted
	signoff sim benches/sensitivity.toml sensitivity --corner tt --out $(BUILD)/sensitivity
	@cat $(BUILD)/sensitivity/spec/sensitivity/*/command.log 2>/dev/null | grep -v '^running' || true

# the tester's target for the production trim: the test-mode reading over gmT at the drains,
# nominal parts at the five corners, into benches/test_target.toml (committed)
test-target: rtl extracted
	$(PYTHON) benches/test_target.py --run $(BUILD)/test_target

# doc/datasheet.md and its plots, README.md's results and the design review's figure column from a
# finished sign-off run, named in each (doc/datasheet.py --tables-only rewrites the last two alone)
RUN ?= $(BUILD)/signoff/bulrail
datasheet:
	@test -n "$(NAME)" || { echo 'make: datasheet needs NAME, the run'"'"'s name, for example NAME="clean-clone run of commit abc1234, 27 min 10 s"' >&2; exit 1; }
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || { echo "make: missing Python package numpy or matplotlib; run: $(PYTHON) -m pip install numpy matplotlib" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py --run $(RUN) --name "$(NAME)"

test: tools rtl generated layout extracted decoder pytest signoff

clean:
	rm -rf $(BUILD)
