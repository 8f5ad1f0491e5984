# ============================================================================
# Makefile    Build, simulate and sign off guidewave
# ============================================================================

CONFIG  := signoff/guidewave.toml
BENCH   ?= ac
CORNER  ?= tt
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python

# signoff's post scripts call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl layout extracted core-extracted tables prbs sim test logic signoff blocks eye-system rs-sweep range-run datasheet crossings offset-spread offset-lit zt-mismatch bias-mismatch flow model model-offsets model-offset-check model-prbs15 model-rs-sweep clean

all: rtl

# ----------------------------------------------------------------------------
# Python packages, pinned
# ----------------------------------------------------------------------------
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
rtl: $(BUILD)/gw_sequencer.vvp

$(BUILD)/gw_sequencer.vvp: rtl/gw_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# The kit's PCells come through PYTHON_EXE, a Python with the klayout module
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.py spice/core.spice $(VENV)/installed
	$(PYTHON) layout/core.py $@

# signoff's extraction of the core, with each multi-finger device merged back
# into one instance, for the configurations' extracted key
extracted: $(BUILD)/extracted/core_merged.spice

$(BUILD)/extracted/core_merged.spice: $(BUILD)/layout/core.gds spice/core.spice layout/merge_fingers.py
	signoff extract -D core_netlist= --to $(BUILD)/extracted/magic signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/magic/core.spice spice/core.spice $@

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------
model: $(BUILD)/model/guidewave.osdi

$(BUILD)/model/guidewave.osdi: model/guidewave.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Long model runs, each fitted at its corner first and recorded in runs/
MODEL_RUNS := tools/model_runs.toml

model-offsets: venv model
	mkdir -p runs
	{ for corner in tt ss_cold ss_hot ff_cold; do \
	    echo "# make model-offsets: signoff sim $(MODEL_RUNS) offsets --corner $$corner"; \
	    signoff sim --out $(BUILD)/model_runs/offsets_$$corner $(MODEL_RUNS) offsets --corner $$corner; \
	  done; } 2>&1 | grep -v '^Not a sign-off' | tee runs/model_offsets.txt
	for corner in tt ss_cold ss_hot ff_cold; do \
	  cp $(BUILD)/model_runs/offsets_$$corner/spec/offsets/$$corner/offset_draws.csv \
	     $(BUILD)/model_runs/offsets_$$corner.csv || exit 1; \
	done
	cp $(BUILD)/model_runs/offsets_tt.csv runs/offset_draws.csv

# Offset before trim, model against transistors, at the first strobe of 32
# fixed-seed samples a corner. Each corner's samples are kept, so the model
# can be checked again without the transistor runs.
CHECK_CORNERS := tt ss_cold ss_hot ff_cold
CHECK_RUNS    ?= $(BUILD)/model_offset_check
CHECK_JOBS    ?= 2

$(CHECK_RUNS)/%/spec/values.csv: benches/first_strobe.sp
	signoff sim -j $(CHECK_JOBS) --out $(CHECK_RUNS)/$* $(MODEL_RUNS) first_strobe --corner $*
	test -s $@

# The model's draws are those of make model-offsets, while they are newer
# than the model's sources
MODEL_DRAWS = $(BUILD)/model_runs/offsets_$(1).csv

$(BUILD)/model_runs/offsets_%.csv: model/offsets.py model/fit.py model/guidewave.va $(BUILD)/model/guidewave.osdi
	signoff sim --out $(BUILD)/model_runs/offsets_$* $(MODEL_RUNS) offsets --corner $*
	cp $(BUILD)/model_runs/offsets_$*/spec/offsets/$*/offset_draws.csv $@

model-offset-check: venv rtl model $(foreach corner,$(CHECK_CORNERS),$(CHECK_RUNS)/$(corner)/spec/values.csv $(call MODEL_DRAWS,$(corner)))
	mkdir -p runs
	{ echo "# make model-offset-check: signoff sim -j $(CHECK_JOBS) --out $(CHECK_RUNS)/CORNER $(MODEL_RUNS) first_strobe --corner CORNER"; \
	  echo "# (32 fixed-seed samples), signoff sim $(MODEL_RUNS) offsets --corner CORNER (1000 draws), then"; \
	  echo "# model/offset_check.py CORNER=VALUES,DRAWS for $(CHECK_CORNERS)"; \
	  $(PYTHON) model/offset_check.py $(foreach corner,$(CHECK_CORNERS), \
	    $(corner)=$(CHECK_RUNS)/$(corner)/spec/values.csv,$(call MODEL_DRAWS,$(corner))); \
	} > $(BUILD)/model_offset_check.txt; status=$$?; mkdir -p runs; \
	cp $(BUILD)/model_offset_check.txt runs/model_offset_check.txt; \
	cat runs/model_offset_check.txt; exit $$status

model-prbs15: venv model
	mkdir -p runs
	{ for corner in ss_cold tt; do \
	    echo "# make model-prbs15: signoff sim $(MODEL_RUNS) prbs15 --corner $$corner"; \
	    signoff sim --out $(BUILD)/model_runs/prbs15_$$corner $(MODEL_RUNS) prbs15 --corner $$corner; \
	  done; } 2>&1 | grep -v '^Not a sign-off' | tee runs/model_prbs15.txt

model-rs-sweep: venv model
	mkdir -p runs
	signoff sim --out $(BUILD)/model_runs/rs_sweep $(MODEL_RUNS) rs_sweep --corner tt 2>&1 \
	  | grep -v '^Not a sign-off' > $(BUILD)/model_runs/rs_sweep.log
	{ echo "# make model-rs-sweep: signoff sim $(MODEL_RUNS) rs_sweep --corner tt"; \
	  sed -n 's/^\([0-9.][0-9.]*\) \([0-9.][0-9.]*\)$$/\1 \2/p' \
	      $(BUILD)/model_runs/rs_sweep/spec/rs_sweep/tt/command.log; } > runs/model_rs_sweep.txt
	cat runs/model_rs_sweep.txt

tables: venv
	$(PYTHON) tools/gmid.py --out $(BUILD)/tables --corner tt

prbs: venv
	$(PYTHON) tools/prbs.py -o benches/prbs7.spice

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------
sim: venv rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: venv logic
	$(PYTHON) -m pytest -q tests

# The cocotb search bench and the reset test, failing on any failed check
logic: venv
	SIGNOFF_DIR=$(BUILD)/tb sh tb/run.sh check

signoff: venv rtl layout extracted model
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# Block benches that hold no row, at the specification's corners, recorded
# with their command. They left CI to keep its CPU time. The comparator's
# offset is taken over 8 mismatch samples at each corner's output common
# mode from the macro's own wake run, and the supply rejection also over
# the 8 samples.
BLOCK_BENCHES := drive loop_block comparator seq_smoke overlap
BLOCK_CORNERS := tt ss_cold ss_hot ff_cold ss_hot_bcs
BLOCKS_JOBS   ?= 2
BLOCKS_WAKE   := $(BUILD)/blocks_wake
comma         := ,
empty         :=
space         := $(empty) $(empty)
blocks: venv rtl layout extracted
	mkdir -p runs $(BUILD)
	signoff sim -j $(BLOCKS_JOBS) --out $(BLOCKS_WAKE) $(CONFIG) wake \
	  --corner $(subst $(space),$(comma),$(BLOCK_CORNERS)) --samples 0 > $(BLOCKS_WAKE).log 2>&1 || true
	( echo "# make blocks: signoff sim -j $(BLOCKS_JOBS) --out $(BUILD)/blocks tools/blocks.toml $(BLOCK_BENCHES)"; \
	  signoff sim -j $(BLOCKS_JOBS) --out $(BUILD)/blocks tools/blocks.toml $(BLOCK_BENCHES); \
	  echo "# make blocks: signoff sim -j $(BLOCKS_JOBS) --out $(BUILD)/blocks_supply_nominal tools/blocks.toml supply --corner tt,ss_cold --samples 0"; \
	  signoff sim -j $(BLOCKS_JOBS) --out $(BUILD)/blocks_supply_nominal tools/blocks.toml supply --corner tt,ss_cold --samples 0; \
	  echo "# make blocks: signoff sim -j $(BLOCKS_JOBS) --out $(BUILD)/blocks_supply tools/blocks.toml supply --corner tt,ss_cold --samples 8"; \
	  signoff sim -j $(BLOCKS_JOBS) --out $(BUILD)/blocks_supply tools/blocks.toml supply --corner tt,ss_cold --samples 8; \
	  echo "# make blocks: output common mode below VTERM (out_cm_drop_v) from signoff sim $(CONFIG) wake --corner CORNER --samples 0"; \
	  for corner in $(BLOCK_CORNERS); do \
	    drop=$$(sed -n 's/^out_cm_drop_v *= *\([^ ]*\).*/\1/p' $(BLOCKS_WAKE)/spec/wake/$$corner/*.log | tail -1); \
	    test -n "$$drop" || { echo "blocks: no out_cm_drop_v in the wake run at $$corner" >&2; exit 1; }; \
	    echo "# signoff sim -j $(BLOCKS_JOBS) --out $(BUILD)/blocks_comparator/$$corner tools/blocks.toml comparator_offset --corner $$corner --samples 8 --at cmdrop=$$drop"; \
	    signoff sim -j $(BLOCKS_JOBS) --out $(BUILD)/blocks_comparator/$$corner tools/blocks.toml comparator_offset \
	      --corner $$corner --samples 8 --at cmdrop=$$drop || exit 1; \
	  done; \
	) > $(BUILD)/blocks.txt 2>&1; status=$$?; \
	grep -v '^Not a sign-off' $(BUILD)/blocks.txt > runs/blocks.txt; cat runs/blocks.txt; exit $$status

# The eye bench against the whole sequence at every corner, both figures
# side by side, each taken from its run log. The system bench steps its
# pattern window at the eye bench's 5 ps. EYE_SYSTEM_FROM names the folder
# of a whole sign-off run (build/signoff/guidewave) to read its nominal runs
# in place of new simulations.
EYE_SYSTEM_CORNERS := tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs
EYE_SYSTEM_RUN     := $(BUILD)/eye_system
EYE_SYSTEM_FROM    ?=
EYE_SYSTEM_SOURCE   = $(if $(EYE_SYSTEM_FROM),$(EYE_SYSTEM_FROM),$(EYE_SYSTEM_RUN))
EYE_SYSTEM_COMMAND  = $(if $(EYE_SYSTEM_FROM),signoff run $(CONFIG) (nominal runs in $(EYE_SYSTEM_FROM)),signoff sim -j 2 --out $(EYE_SYSTEM_RUN) $(CONFIG) eye system --corner $(EYE_SYSTEM_CORNERS) --samples 0)
eye-system: venv rtl layout extracted
	mkdir -p runs $(BUILD)
	test -n "$(EYE_SYSTEM_FROM)" || signoff sim -j 2 --out $(EYE_SYSTEM_RUN) $(CONFIG) eye system \
	  --corner $(EYE_SYSTEM_CORNERS) --samples 0 > $(EYE_SYSTEM_RUN).log 2>&1 || true
	{ echo "# make eye-system: $(EYE_SYSTEM_COMMAND)"; \
	  echo "# core extracted; eye over the swing and over the amplitude, in %"; \
	  printf '%-11s %10s %10s %10s %10s %10s\n' corner eye_swing sys_swing eye_ampl sys_ampl difference; \
	  for corner in $$(echo $(EYE_SYSTEM_CORNERS) | tr , ' '); do \
	    for bench in eye system; do \
	      for name in opening_pct opening_amplitude_pct; do \
	        value=$$(sed -n "s/^$$name = //p" $(EYE_SYSTEM_SOURCE)/spec/$$bench/$$corner/*.log | tail -1); \
	        test -n "$$value" || { echo "eye-system: no $$name in $$bench at $$corner" >&2; exit 1; }; \
	        eval "$${bench}_$$name=$$value"; \
	      done; \
	    done; \
	    printf '%-11s %10.2f %10.2f %10.2f %10.2f %10.2f\n' $$corner $$eye_opening_pct $$system_opening_pct \
	      $$eye_opening_amplitude_pct $$system_opening_amplitude_pct \
	      $$(awk "BEGIN { print $$eye_opening_amplitude_pct - $$system_opening_amplitude_pct }"); \
	  done; } > $(EYE_SYSTEM_RUN).txt
	cp $(EYE_SYSTEM_RUN).txt runs/eye_system.txt
	cat runs/eye_system.txt

# Bandwidth against the photodiode's series resistance, recorded with its command
RS_JOBS ?= 3
rs-sweep: venv rtl layout extracted
	mkdir -p runs
	{ echo "# make rs-sweep: signoff sim -j $(RS_JOBS) --out $(BUILD)/rs_sweep $(CONFIG) ac --corner tt --at rs=0,2,4,6,8,10"; \
	  signoff sim -j $(RS_JOBS) --out $(BUILD)/rs_sweep $(CONFIG) ac --corner tt --at rs=0,2,4,6,8,10; } | tee runs/rs_sweep.txt

# The sequencer through OpenROAD-flow-scripts to GDS and its final timing,
# recorded with its command. The run folder is build/flow.
flow:
	mkdir -p runs $(BUILD)
	sh flow/run.sh > $(BUILD)/flow.txt 2>&1; status=$$?; \
	{ echo "# make flow: sh flow/run.sh"; cat $(BUILD)/flow.txt; } | tee runs/flow.txt; \
	exit $$status

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# The model's records are checked before the benches run, so a missing one
# fails the target at once rather than after the simulations. signoff sim
# exits 1 on a missed row, and the bandwidth row is always missed, so its
# status is dropped. plots.py fails instead on any run that printed no figure.
DATASHEET         := $(BUILD)/datasheet
DATASHEET_JOBS    ?= 3
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs
MODEL_RS_SWEEP    ?= runs/model_rs_sweep.txt
OFFSET_DRAWS      ?= runs/offset_draws.csv
PLOTS             ?= doc/plots
PLOT_INPUTS        = --runs $(DATASHEET) --rs-sweep runs/rs_sweep.txt \
                     --model-rs-sweep $(MODEL_RS_SWEEP) --offset-draws $(OFFSET_DRAWS)

datasheet: venv rtl layout extracted
	$(PYTHON) tools/plots.py --check $(PLOT_INPUTS)
	signoff sim -j $(DATASHEET_JOBS) --out $(DATASHEET)/ac_eye $(CONFIG) ac eye --corner $(DATASHEET_CORNERS) --samples 0 || true
	signoff sim --out $(DATASHEET)/wake $(CONFIG) wake --corner tt --samples 0 || true
	signoff sim -j 2 --out $(DATASHEET)/supply tools/blocks.toml supply --corner tt,ss_cold --samples 0 || true
	mkdir -p $(PLOTS)
	klayout -zz -r layout/png.py -rd gds=$(BUILD)/layout/core.gds -rd png=$(PLOTS)/core_layout.png
	$(PYTHON) tools/plots.py $(PLOT_INPUTS) --out $(PLOTS)

# Shortest bench of each block at the corner crossings, recorded with its
# command. The crossings run side by side, one core each.
CROSSINGS := ss_bcs ff_hot_low tt_wcs tt_bcs
crossings: venv rtl layout extracted
	mkdir -p runs $(BUILD)/crossings
	for corner in $(CROSSINGS); do \
	  { for bench in ac startup loop_block comparator range eye; do \
	      signoff sim --out $(BUILD)/crossings/$$corner/$$bench tools/crossings.toml $$bench --corner $$corner; \
	    done; } > $(BUILD)/crossings/$$corner.log 2>&1 & \
	done; wait
	{ echo "# make crossings: signoff sim tools/crossings.toml BENCH --corner CORNER"; \
	  for corner in $(CROSSINGS); do cat $(BUILD)/crossings/$$corner.log; done; \
	} 2>&1 | grep -v '^Not a sign-off' | tee runs/crossings.txt

# Eye with light on at every wake mismatch sample, which holds the worst offset
RANGE_JOBS ?= 3
range-run: venv rtl
	mkdir -p runs
	{ echo "# make range-run: signoff sim -j $(RANGE_JOBS) $(CONFIG) eye --corner tt --samples 8"; \
	  signoff sim -j $(RANGE_JOBS) --out $(BUILD)/range_run $(CONFIG) eye --corner tt --samples 8; } 2>&1 | grep -v '^Not a sign-off' | tee runs/range_run.txt

# The core's benches on the whole front end, extracted and from the schematic,
# recorded with their command
core-extracted: rtl layout extracted
	mkdir -p runs
	{ echo "# make core-extracted: signoff sim -j 2 $(CONFIG) ac eye --corner CORNER [--schematic]"; \
	  for corner in tt ss_cold ss_hot ff_cold; do \
	    echo "# $$corner, core extracted"; \
	    signoff sim -j 2 $(CONFIG) ac eye --corner $$corner; \
	    echo "# $$corner, core from its schematic with wire estimates"; \
	    signoff sim -j 2 $(CONFIG) ac eye --corner $$corner --schematic; \
	  done; } 2>&1 | grep -v '^Not a sign-off' | tee runs/core_extracted.txt

# Offset after trim on the wake bench's 8 fixed-seed samples at each corner,
# with the search of every sample
SPREAD_CORNERS := tt ss_cold ss_hot ff_cold
SPREAD_JOBS    ?= 3
offset-spread: venv rtl
	mkdir -p runs
	{ for corner in $(SPREAD_CORNERS); do \
	    echo "# signoff sim -j $(SPREAD_JOBS) --out $(BUILD)/offset_spread/$$corner $(CONFIG) wake --corner $$corner --samples 8"; \
	    signoff sim -j $(SPREAD_JOBS) --out $(BUILD)/offset_spread/$$corner $(CONFIG) wake --corner $$corner --samples 8; \
	  done; \
	  echo "# $(PYTHON) measure/offset_spread.py $(addprefix $(BUILD)/offset_spread/,$(SPREAD_CORNERS))"; \
	  $(PYTHON) measure/offset_spread.py $(addprefix $(BUILD)/offset_spread/,$(SPREAD_CORNERS)); \
	} 2>&1 | grep -v '^Not a sign-off' | tee runs/offset_spread.txt

# Transimpedance over the offset row's 8 fixed-seed mismatch samples at ss_hot
# and at ss_hot_bcs, each sample's figures taken from its run log. The ac deck
# is also the model bench's transistor reference. signoff sim exits 1 on the
# bandwidth row, which is always missed, so its status is dropped and every
# sample must show a figure.
ZT_JOBS    ?= 2
ZT_RUN     := $(BUILD)/zt_mismatch
ZT_CORNERS := ss_hot ss_hot_bcs
zt-mismatch: venv rtl layout extracted
	mkdir -p runs
	for corner in $(ZT_CORNERS); do \
	  signoff sim -j $(ZT_JOBS) --out $(ZT_RUN)/$$corner $(CONFIG) ac --corner $$corner --samples 8 \
	    > $(ZT_RUN)_$$corner.log 2>&1 || true; \
	done
	{ for corner in $(ZT_CORNERS); do \
	    echo "# make zt-mismatch: signoff sim -j $(ZT_JOBS) --out $(ZT_RUN)/$$corner $(CONFIG) ac --corner $$corner --samples 8"; \
	    echo "# ac deck, core extracted"; \
	    printf '%-22s %10s %8s\n' run zt_dbohm bw_ghz; \
	    for run in $(ZT_RUN)/$$corner/spec/ac/$${corner}*; do \
	      zt=$$(sed -n 's/^zt_dbohm = //p' $$run/run.log); \
	      bw=$$(sed -n 's/^bw_ghz = //p' $$run/run.log); \
	      test -n "$$zt" && test -n "$$bw" || { echo "zt-mismatch: no figure in $$run" >&2; exit 1; }; \
	      printf '%-22s %10.3f %8.4f\n' $$(basename $$run) $$zt $$bw; \
	    done; \
	  done; } > $(ZT_RUN).txt
	test $$(grep -c '^ss_hot_sample' $(ZT_RUN).txt) -eq 8
	test $$(grep -c '^ss_hot_bcs_sample' $(ZT_RUN).txt) -eq 8
	cp $(ZT_RUN).txt runs/zt_mismatch.txt
	cat runs/zt_mismatch.txt

# The bias bench over the same samples: the common-gate outputs, the outputs'
# common mode, and the VDD and VTERM currents, of which VTERM's is the
# buffer's idle current of both sides. Its status is dropped for the same
# reason, because the tail_headroom row is missed at ss_hot.
BIAS_RUN := $(BUILD)/bias_mismatch
bias-mismatch: venv rtl layout extracted
	mkdir -p runs
	signoff sim -j $(ZT_JOBS) --out $(BIAS_RUN) $(CONFIG) bias --corner ss_hot --samples 8 > $(BIAS_RUN).log 2>&1 || true
	{ echo "# make bias-mismatch: signoff sim -j $(ZT_JOBS) --out $(BIAS_RUN) $(CONFIG) bias --corner ss_hot --samples 8"; \
	  echo "# bias deck, core extracted"; \
	  printf '%-18s %12s %9s %8s %9s\n' run cg_out_min_v out_cm_v idd_ma iterm_ma; \
	  for run in $(BIAS_RUN)/spec/bias/ss_hot*; do \
	    line=$$(basename $$run); \
	    for name in cg_out_min_v out_cm_v idd_ma iterm_ma; do \
	      value=$$(sed -n "s/^$$name = //p" $$run/run.log); \
	      test -n "$$value" || { echo "bias-mismatch: no $$name in $$run" >&2; exit 1; }; \
	      line="$$line $$value"; \
	    done; \
	    printf '%-18s %12.4f %9.4f %8.3f %9.3f\n' $$line; \
	  done; } > $(BIAS_RUN).txt
	test $$(grep -c '^ss_hot' $(BIAS_RUN).txt) -eq 9
	cp $(BIAS_RUN).txt runs/bias_mismatch_ss_hot.txt
	cat runs/bias_mismatch_ss_hot.txt

# Output offset with 50 uA of mean light on the system bench's fixed-seed
# samples, those of the offset row, with the figure at 200 uA scaled from
# each sample's shift. One system run takes 7 to 8.5 CPU-minutes, and
# signoff sim also runs each corner's nominal case. The corners run side by
# side, each on LIT_JOBS cores.
LIT_CORNERS ?= tt ss_cold ss_hot ff_cold
LIT_SAMPLES ?= 8
LIT_JOBS    ?= 2
offset-lit: venv rtl layout extracted model
	mkdir -p runs $(BUILD)/offset_lit
	for corner in $(LIT_CORNERS); do \
	  signoff sim -j $(LIT_JOBS) --out $(BUILD)/offset_lit/$$corner $(CONFIG) system --corner $$corner \
	    --samples $(LIT_SAMPLES) > $(BUILD)/offset_lit/$$corner.log 2>&1 & \
	done; wait
	{ for corner in $(LIT_CORNERS); do \
	    echo "# signoff sim -j $(LIT_JOBS) --out $(BUILD)/offset_lit/$$corner $(CONFIG) system --corner $$corner --samples $(LIT_SAMPLES)"; \
	    cat $(BUILD)/offset_lit/$$corner.log; \
	  done; \
	  echo "# $(PYTHON) measure/offset_lit.py --light 200 $(addprefix $(BUILD)/offset_lit/,$(LIT_CORNERS))"; \
	  $(PYTHON) measure/offset_lit.py --light 200 $(addprefix $(BUILD)/offset_lit/,$(LIT_CORNERS)); \
	} 2>&1 | grep -v '^Not a sign-off' | tee runs/offset_lit.txt
