# ============================================================================
# Makefile    Build, simulate and sign off guidewave
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/guidewave.toml
BENCH   ?= ac
CORNER  ?= tt
BUILD   := build

.PHONY: all rtl tables prbs sim test logic signoff rs-sweep range-run plots crossings offset-spread clean

all: rtl

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
rtl: $(BUILD)/gw_sequencer.vvp

$(BUILD)/gw_sequencer.vvp: rtl/gw_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) tools/gmid.py --out $(BUILD)/tables --corner tt

prbs:
	$(PYTHON) tools/prbs.py -o benches/prbs7.spice

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: logic
	$(PYTHON) -m pytest -q tests

logic:
	SIGNOFF_DIR=$(BUILD)/tb bash tb/run.sh

signoff: rtl
	signoff run $(CONFIG)

# Bandwidth against the photodiode's series resistance, recorded with its command
rs-sweep: rtl
	mkdir -p runs
	{ echo "# make rs-sweep: signoff sim $(CONFIG) ac --corner tt --at rs=0,2,4,6,8,10"; \
	  signoff sim $(CONFIG) ac --corner tt --at rs=0,2,4,6,8,10; } | tee runs/rs_sweep.txt

clean:
	rm -rf $(BUILD)

# Datasheet plots from typical runs (needs matplotlib)
plots: rtl
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) eye --corner tt
	signoff sim $(CONFIG) wake --corner tt --samples 0
	$(PYTHON) tools/plots.py --runs $(BUILD)/signoff --out doc/plots

# Shortest bench of each block at the corner crossings, recorded with its command
CROSSINGS := ss_bcs ff_hot_low tt_wcs tt_bcs
crossings:
	mkdir -p runs
	{ echo "# make crossings: signoff sim tools/crossings.toml BENCH --corner CORNER"; \
	  for corner in $(CROSSINGS); do \
	    for bench in ac startup loop_block comparator; do \
	      signoff sim tools/crossings.toml $$bench --corner $$corner; \
	    done; \
	  done; } 2>&1 | grep -v '^Not a sign-off' | tee runs/crossings.txt

# Eye with light on at every wake mismatch sample, which holds the worst offset
range-run: rtl
	mkdir -p runs
	{ echo "# make range-run: signoff sim $(CONFIG) eye --corner tt --samples 8"; \
	  signoff sim $(CONFIG) eye --corner tt --samples 8; } 2>&1 | grep -v '^Not a sign-off' | tee runs/range_run.txt

# Offset after trim on the wake bench's 8 fixed-seed samples at each corner,
# with the search of every sample
SPREAD_CORNERS := tt ss_cold ss_hot ff_cold
SPREAD_JOBS    ?= 3
offset-spread: rtl
	mkdir -p runs
	{ for corner in $(SPREAD_CORNERS); do \
	    echo "# signoff sim -j $(SPREAD_JOBS) --out $(BUILD)/offset_spread/$$corner $(CONFIG) wake --corner $$corner --samples 8"; \
	    signoff sim -j $(SPREAD_JOBS) --out $(BUILD)/offset_spread/$$corner $(CONFIG) wake --corner $$corner --samples 8; \
	  done; \
	  echo "# $(PYTHON) measure/offset_spread.py $(addprefix $(BUILD)/offset_spread/,$(SPREAD_CORNERS))"; \
	  $(PYTHON) measure/offset_spread.py $(addprefix $(BUILD)/offset_spread/,$(SPREAD_CORNERS)); \
	} 2>&1 | grep -v '^Not a sign-off' | tee runs/offset_spread.txt
