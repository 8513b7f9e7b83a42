PYTHON := .venv/bin/python
CORNER ?= tt
BENCHES := vco divider pump pfd filter jitter logic bringup flow model loop noise

.PHONY: all main test unit build logic bringup rtl rtl-check reset signoff seeds sweeps vco-full divider-full params clean \
	study study-doc gain-study crossings crossings-doc plots tuning-plot lock-plot flow flow-plot

all: main

# SET-UP
.venv/ready: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# BUILD
build: logic rtl-check

logic:
	tb/build.sh models isslo

# CONTROL LOGIC
# rtl stays phony, since the folder rtl/ exists.
rtl: .venv/ready
	bash rdl/generate.sh

rtl-check: .venv/ready
	bash rdl/generate.sh build/rdl
	diff build/rdl/rtl/isslo_regs.sv rtl/isslo_regs.sv
	diff build/rdl/sw/include/isslo_regs.h sw/include/isslo_regs.h
	diff build/rdl/doc/registers.md doc/registers.md
	verilator --lint-only -Wall --top-module isslo_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top isslo_ctrl"

reset:
	bash tb/reset_test.sh

# C BRING-UP
# The driver in sw/ runs the control logic around the models fitted at tt, as the bringup bench does.
bringup: .venv/ready
	SIGNOFF_DIR=build/bringup/run $(PYTHON) benches/bringup.py

# LAYOUT
# The stock OpenROAD flow runs on a copy of rtl/ in FLOW_RUN. flow-plot draws the routed layout of a run,
# make flow's own by default, with the klayout module of the EDA Python.
FLOW_RUN := build/flow
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)

flow: .venv/ready
	bash flow/run.sh $(FLOW_RUN)

flow-plot:
	mkdir -p doc/plots
	$(KLAYOUT_PYTHON) flow/plot.py $(FLOW_RUN) --out doc/plots/ctrl_layout.png

# MAIN JOB
# signoff sim exits 1 on a missed row, and at one corner it reports the rows of other corners (the spur at
# ss_hot, the crossings at ff_cold) as not measured. Its printed lines and exit code go to build/main.out, and
# model/main_job.py prints the table of the rows that judge CORNER, failing only on a run that crashed, timed
# out or printed nothing, or on a row of CORNER that was not measured.
main: .venv/ready build
	mkdir -p build
	{ signoff sim signoff/isslo.toml $(BENCHES) --corner $(CORNER) -j 8 --out build/main; \
	  echo "signoff sim exited with $$?"; } 2>&1 | tee build/main.out
	@$(PYTHON) -m model.main_job build/main --corner $(CORNER) --benches "$(BENCHES)"

# CI
test: unit build signoff

unit: .venv/ready
	$(PYTHON) -m pytest -q tests

signoff: .venv/ready
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	signoff run -j 24 signoff/isslo.toml

# LONGER SWEEPS
# Each writes its table to doc/sweeps/, headed by the command and run folder that made it.
SWEEP_CORNERS := tt ss_hot ff_cold

sweeps: vco-full divider-full seeds

vco-full: .venv/ready
	mkdir -p doc/sweeps
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim signoff/isslo.toml vco_full --corner $$corner --out build/sweeps/vco_$$corner || exit 1; \
	  cp build/sweeps/vco_$$corner/spec/vco_full/$$corner/vco_full.csv doc/sweeps/vco_full_$$corner.csv; \
	done

divider-full: .venv/ready
	mkdir -p doc/sweeps
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim signoff/isslo.toml divider_full --corner $$corner --out build/sweeps/divider_$$corner || exit 1; \
	  log=build/sweeps/divider_$$corner/spec/divider_full/$$corner/run.log; \
	  grep -q '^ratio_errors = ' $$log || { echo "error: $$log has no ratio_errors line"; exit 1; }; \
	  { echo "# signoff sim signoff/isslo.toml divider_full --corner $$corner, run folder build/sweeps/divider_$$corner"; \
	    echo "figure,value"; sed -n 's/^\([a-z_0-9]*\) = \(.*\)$$/\1,\2/p' $$log; } > doc/sweeps/divider_full_$$corner.csv; \
	done

# SUPPLY-RIPPLE STUDY AND CROSSINGS
# Runs go to copies of the tree, so that an edit made meanwhile cannot reach one scale only. The copy for
# wire_scale 1 has its one line of spice/common.sp changed, because that .param overrides --at. signoff sim
# exits 1 on a missed row, which is a result here. The table steps fail on a run without values; the
# crossings table marks a point that signoff reports as not measured, and fails once it is written.
STUDY := build/study
STUDY_BENCHES := vco divider pump pfd filter jitter
STUDY_JOBS := 2
STUDY_DOC = $(PYTHON) -m model.study ripple $(STUDY) --benches "$(STUDY_BENCHES)" --out doc/supply_ripple_study.md
CROSSINGS_DOC = $(PYTHON) -m model.study crossings $(STUDY) --benches "$(STUDY_BENCHES)" --out doc/crossings.md
copy-tree = rm -rf $(1) && mkdir -p $(1) && rsync -a --exclude /build --exclude /.venv --exclude __pycache__ ./ $(1)/ && ln -s $(CURDIR)/.venv $(1)/.venv

study: .venv/ready
	$(call copy-tree,$(STUDY)/wire1)
	$(call copy-tree,$(STUDY)/wire2)
	sed -i 's/^\.param wire_scale = 2$$/.param wire_scale = 1/' $(STUDY)/wire1/spice/common.sp
	grep -q '^\.param wire_scale = 1$$' $(STUDY)/wire1/spice/common.sp
	mkdir -p $(STUDY)/runs
	$(PYTHON) -m model.study commands $(STUDY) --kind ripple --benches "$(STUDY_BENCHES)" \
	  | xargs -d '\n' -n 1 -P $(STUDY_JOBS) bash -c || true
	$(STUDY_DOC)

study-doc: .venv/ready
	$(STUDY_DOC)

crossings: .venv/ready
	$(call copy-tree,$(STUDY)/cross)
	mkdir -p $(STUDY)/runs
	$(PYTHON) -m model.study commands $(STUDY) --kind crossings --benches "$(STUDY_BENCHES)" \
	  | xargs -d '\n' -n 1 -P $(STUDY_JOBS) bash -c || true
	$(CROSSINGS_DOC)

crossings-doc: .venv/ready
	$(CROSSINGS_DOC)

# PLOTS
# VCO_RUNS are run folders of the vco or vco_full bench, LOOP_RUN one of the loop bench. Both default to the
# last sign-off run, and the plots name the folder they were made from.
VCO_RUNS := build/signoff/isslo
LOOP_RUN := build/signoff/isslo

plots: tuning-plot lock-plot

tuning-plot: .venv/ready
	mkdir -p doc/plots
	$(PYTHON) -m benches.plots tuning $(VCO_RUNS) --out doc/plots/tuning.png

lock-plot: .venv/ready
	mkdir -p doc/plots
	$(PYTHON) -m benches.plots lock $(LOOP_RUN) --corner $(CORNER) --out doc/plots/lock_$(CORNER).png

# The logic bench's parameter files, remade by the model bench at each corner.
PARAMS_CORNERS := tt ss_hot

params: .venv/ready logic
	for corner in $(PARAMS_CORNERS); do \
	  signoff sim signoff/isslo.toml model --corner $$corner --out build/params/$$corner && \
	  cp build/params/$$corner/spec/model/$$corner/params_$$corner.txt tests/cases/ || exit 1; \
	done

# The trim's |Kvco| estimate and other measurements of the slope, on the committed parameter files (model).
gain-study: .venv/ready
	mkdir -p doc/sweeps
	{ echo "Generated by \`make gain-study\` ($(PYTHON) -m model.gain_study) from tests/cases/params_tt.txt and params_ss_hot.txt."; \
	  echo; $(PYTHON) -m model.gain_study tests/cases/params_tt.txt tests/cases/params_ss_hot.txt; } > doc/sweeps/gain_study.md.tmp
	mv doc/sweeps/gain_study.md.tmp doc/sweeps/gain_study.md

# No row judges pump_seeds, so spec/values.csv stays empty and the table is the one that the bench writes. It
# is kept when a seed fails, with that seed marked, and the target then fails.
seeds: .venv/ready
	mkdir -p doc/sweeps
	signoff sim signoff/isslo.toml pump_seeds --corner tt --out build/seeds; status=$$?; \
	cp build/seeds/spec/pump_seeds/tt/pump_seeds.csv doc/sweeps/pump_seeds_tt.csv && exit $$status

clean:
	rm -rf build
