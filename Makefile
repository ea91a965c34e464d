PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# numpy's OpenBLAS otherwise starts a thread a core in every measurement script that signoff runs
# (it sets OMP_NUM_THREADS to the core count), some 0.5 s of CPU each for nothing
export OPENBLAS_NUM_THREADS := 1
# the project's Python (numpy, pytest, matplotlib, klayout): a venv in build/ from requirements.txt,
# made again when requirements.txt changes; the copy of requirements.txt in it marks it complete
VENV := build/venv
VENV_READY := $(VENV)/requirements.txt
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := strongarm trimcap srlatch trimdrv caltg clkbuf ladder
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
HARNESSES := $(patsubst benches/%.sv,build/rtl/%.vvp,$(wildcard benches/*_harness.sv))

.PHONY: all netlists rtl sim decision-plot venv test pytest signoff clean

all: netlists rtl

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	python3 -m venv --clear $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	cp requirements.txt $@

netlists: $(NETLISTS)

# xschem keeps a folder under HOME, which CI starts without
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(@D) -N $*.spice $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; rm -f $@; exit 1; }

# one netlister at a time, since several xschem starts in one second can fail
.NOTPARALLEL: $(NETLISTS)

rtl: $(HARNESSES) build/rtl/rtl_bench.vvp

build/rtl/%_harness.vvp: benches/%_harness.sv rtl/slicer_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/slicer_ctrl.sv $<

build/rtl/rtl_bench.vvp: benches/rtl_bench.sv rtl/slicer_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/slicer_ctrl.sv benches/rtl_bench.sv

# one bench by hand at the typical corner, extracted core: build/sim/NAME/ holds the deck, its log and its record
sim-%: $(VENV_READY) netlists rtl build/extracted/core.spice
	benches/run_tt.sh benches/$*.sp build/sim/$*
	@if [ -f meas/$*.py ]; then $(PYTHON) meas/$*.py build/sim/$*/record.txt; else grep -i '^[a-z_]* *= ' build/sim/$*/run.log; fi

# the main job: the whole slicer calibrating and decoding PAM4 at typical, and a plot of its decisions
sim: sim-pam4
	$(PYTHON) meas/plot_pam4.py build/sim/pam4/record.txt build/sim/pam4_decisions.png

# the README's figure, drawn from the record of the last make sim
decision-plot: $(VENV_READY)
	@test -f build/sim/pam4/record.txt || { echo "no build/sim/pam4/record.txt: run make sim first"; exit 1; }
	$(PYTHON) meas/plot_pam4.py build/sim/pam4/record.txt doc/pam4_decisions.png

pytest: $(VENV_READY) netlists rtl
	$(PYTHON) -m pytest -q tests

# signoff runs the measurement scripts and the model bench as python3: the venv's, first on PATH
signoff: $(VENV_READY) netlists rtl layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || exit 1; \
	done

test: pytest rules signoff

clean:
	rm -rf build

# failed checks are figures, so they leave make alone; a bench that cannot run stops it
.PHONY: rtl-check
rtl-check: build/rtl/rtl_bench.vvp
	vvp -n $< >build/rtl/rtl_bench.log; status=$$?; cat build/rtl/rtl_bench.log; \
	  test $$status -eq 0 && grep -q '^failures = [0-9]' build/rtl/rtl_bench.log \
	  && grep -q '^unknown_outputs = [0-9]' build/rtl/rtl_bench.log

# the logic through the kit's stock OpenROAD flow in build/flow/, then its slack at the slow and
# fast Liberty corners; a flow that stops or a missing report fails
.PHONY: flow
flow:
	flow/run.sh

# the drawn core: KLayout places the kit's PCells, so it runs with the kit's technology folder
.PHONY: layout
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

doc/core_layout.png: build/layout/core.gds
	cp build/layout/core_layout.png $@

# the project's own measurement of LU.b and the wide-metal spacing on the drawn core: every count
# printed, and a count that is not 0, or a script that cannot run or prints no count, stops make
.PHONY: rules
rules: build/layout/core.gds | $(VENV_READY)
	@for script in latchup wide_metal; do \
	  out=$$($(PYTHON) layout/rules/$$script.py $<) || { echo "layout/rules/$$script.py could not run"; exit 1; }; \
	  echo "$$out"; \
	  echo "$$out" | grep -q '_violations = ' || { echo "layout/rules/$$script.py printed no count"; exit 1; }; \
	  if echo "$$out" | grep '_violations = ' | grep -qv '_violations = 0$$'; then \
	    echo "layout/rules/$$script.py: a count is not 0"; exit 1; fi; \
	done

# harnesses with a bench search include benches/search.sv; the trim, tcq and model harnesses hold no logic
SEARCHING := cal thr residuals
$(SEARCHING:%=build/rtl/%_harness.vvp): build/rtl/%.vvp: benches/%.sv benches/search.sv rtl/slicer_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -grelative-include -o $@ rtl/slicer_ctrl.sv $<

build/rtl/trim_harness.vvp build/rtl/tcq_harness.vvp build/rtl/model_harness.vvp: build/rtl/%.vvp: benches/%.sv benches/search.sv
	@mkdir -p $(@D)
	iverilog -g2012 -grelative-include -o $@ $<

# recorded runs, outside CI: JOBS simulations at a time through benches/recorded.sh, each run's
# command and figures (failures too) gathered in doc/runs/NAME.txt. They simulate the drawn core as
# signoff extracts it (build/extracted/core.spice). SETTINGS adds arguments of benches/run_deck.sh
# to every run, for example SETTINGS=core=spice/core.spice for the schematic core.
SLOW_COLD := process=ss vdd=1.08 temp=-20 res=wcs cap=wcs hbt=wcs
FAST_HOT := process=ff vdd=1.32 temp=100 res=bcs cap=bcs hbt=bcs
SLOW_HOT := process=ss vdd=1.08 temp=100 res=wcs cap=wcs hbt=wcs
# the sign-off configuration's four corners, a name and the run settings each
SIGNOFF_CORNERS := "tt process=tt" "ss_cold $(SLOW_COLD)" "ss_hot $(SLOW_HOT)" "ff_hot $(FAST_HOT)"
SEEDS := 1 2 3 4 5 6 7 8 9 10
SETTINGS ?= core=build/extracted/core.spice
JOBS ?= 3

.PHONY: crossings thr-corners thr-seeds drift slicer-residuals cm-shift

# the drawn core as signoff extracts it (Magic and netgen, capacitance only), for make sim-NAME and
# the recorded runs
build/extracted/core.spice: build/layout/core.gds spice/core.spice $(NETLISTS)
	signoff extract signoff/slicer.toml core

# each block's shortest bench at the crossings that the ranges allow: slow and cold with typical
# passives, fast at low supply and hot, and passives against the transistors
crossings: netlists rtl build/extracted/core.spice
	@mkdir -p doc/runs
	for crossing in "slow_cold_typical process=ss vdd=1.08 temp=-20" \
	  "fast_low_hot process=ff vdd=1.08 temp=100" \
	  "fast_hot_passives_wcs process=ff vdd=1.32 temp=100 res=wcs cap=wcs hbt=wcs" \
	  "slow_cold_passives_bcs process=ss vdd=1.08 temp=-20 res=bcs cap=bcs hbt=bcs"; do \
	  set -- $$crossing; name=$$1; shift; \
	  for bench in tcq trim noise "thr vref=0.1"; do echo "crossing_$${name}_$${bench%% *} $$bench $$* $(SETTINGS)"; done; \
	done | sed 's/ *$$//' | xargs -P $(JOBS) -L 1 benches/recorded.sh >/dev/null
	{ echo "make crossings, $$(date -u '+%F %H:%M') UTC"; cat build/runs/crossing_*/result.txt; } >doc/runs/crossings.txt
	cat doc/runs/crossings.txt

# thr at the sign-off configuration's four corners and three references, no mismatch, for the
# threshold error curve
thr-corners: netlists rtl build/extracted/core.spice
	@mkdir -p doc/runs
	for corner in $(SIGNOFF_CORNERS); do \
	  set -- $$corner; name=$$1; shift; \
	  for vref in 50:0.05 100:0.1 200:0.2; do echo "thr_corner_$${name}_$${vref%:*}mv thr vref=$${vref#*:} $$* $(SETTINGS)"; done; \
	done | sed 's/ *$$//' | xargs -P $(JOBS) -L 1 benches/recorded.sh >/dev/null
	{ echo "make thr-corners, $$(date -u '+%F %H:%M') UTC"; cat build/runs/thr_corner_*/result.txt; } >doc/runs/thr_corners.txt
	cat doc/runs/thr_corners.txt

# thr at a 200 mV reference over the ten seeds at ss_cold and ff_hot
thr-seeds: netlists rtl build/extracted/core.spice
	@mkdir -p doc/runs
	for seed in $(SEEDS); do \
	  echo "thr_seed_ss_cold_$$seed thr vref=0.2 $(SLOW_COLD) seed=$$seed $(SETTINGS)"; \
	  echo "thr_seed_ff_hot_$$seed thr vref=0.2 $(FAST_HOT) seed=$$seed $(SETTINGS)"; \
	done | sed 's/ *$$//' | xargs -P $(JOBS) -L 1 benches/recorded.sh >/dev/null
	{ echo "make thr-seeds, $$(date -u '+%F %H:%M') UTC"; cat build/runs/thr_seed_*/result.txt; } >doc/runs/thr_seeds.txt
	cat doc/runs/thr_seeds.txt

# calibrated at one temperature end, measured at the other, over the ten seeds
drift: netlists rtl build/extracted/core.spice
	@mkdir -p doc/runs
	for seed in $(SEEDS); do echo "$$seed $(SETTINGS)"; done | sed 's/ *$$//' | xargs -P $(JOBS) -L 1 benches/drift.sh >/dev/null
	{ echo "make drift, $$(date -u '+%F %H:%M') UTC"; for seed in $(SEEDS); do cat build/runs/drift_$$seed.txt; done; } >doc/runs/drift.txt
	cat doc/runs/drift.txt

# cal with its common-mode searches (cal.cm_shift_mv, which sign-off leaves out) at the four corners
# over the ten seeds
cm-shift: netlists rtl build/extracted/core.spice
	@mkdir -p doc/runs
	for corner in $(SIGNOFF_CORNERS); do \
	  set -- $$corner; name=$$1; shift; \
	  for seed in $(SEEDS); do echo "cm_shift_$${name}_$$seed cal common=1 $$* seed=$$seed $(SETTINGS)"; done; \
	done | sed 's/ *$$//' | xargs -P $(JOBS) -L 1 benches/recorded.sh >/dev/null
	{ echo "make cm-shift, $$(date -u '+%F %H:%M') UTC"; cat build/runs/cm_shift_*/result.txt; } >doc/runs/cm_shift.txt
	cat doc/runs/cm_shift.txt

# every slice's residual in the whole slicer, reference at 0 V, over the ten seeds at tt and ss_cold
slicer-residuals: netlists rtl build/extracted/core.spice
	@mkdir -p doc/runs
	for seed in $(SEEDS); do \
	  echo "residuals_tt_$$seed residuals seed=$$seed $(SETTINGS)"; \
	  echo "residuals_ss_cold_$$seed residuals $(SLOW_COLD) seed=$$seed $(SETTINGS)"; \
	done | sed 's/ *$$//' | xargs -P $(JOBS) -L 1 benches/recorded.sh >/dev/null
	{ echo "make slicer-residuals, $$(date -u '+%F %H:%M') UTC"; cat build/runs/residuals_*/result.txt; } >doc/runs/slicer_residuals.txt
	cat doc/runs/slicer_residuals.txt


# the core's sizing map: each benches/map/NAME.points through benches/map/core_map.py, figures and
# failures in doc/runs/core_map_NAME.txt (POINTS=NAME for one file; MAP_SEEDS seeds for the offset)
POINTS ?= $(patsubst benches/map/%.points,%,$(wildcard benches/map/*.points))
MAP_SEEDS ?= 10
.PHONY: core-map
core-map: $(VENV_READY) netlists rtl build/extracted/core.spice
	for name in $(POINTS); do \
	  $(PYTHON) benches/map/core_map.py --jobs $(JOBS) --seeds $(MAP_SEEDS) --out doc/runs/core_map_$$name.txt \
	    benches/map/$$name.points || exit 1; \
	done

# tcq at overdrives of 1 to 50 mV past the slice's own thresholds, at tt and ss_cold, for the
# datasheet's curve
.PHONY: tcq-overdrive
tcq-overdrive: netlists rtl build/extracted/core.spice
	@mkdir -p doc/runs
	for corner in "tt process=tt" "ss_cold $(SLOW_COLD)"; do \
	  set -- $$corner; name=$$1; shift; \
	  for od in 1 2 5 10 20 50; do echo "tcq_overdrive_$${name}_$${od}mv tcq overdrive=$${od}m $$* $(SETTINGS)"; done; \
	done | sed 's/ *$$//' | xargs -P $(JOBS) -L 1 benches/recorded.sh >/dev/null
	{ echo "make tcq-overdrive, $$(date -u '+%F %H:%M') UTC"; cat build/runs/tcq_overdrive_*/result.txt; } >doc/runs/tcq_overdrive.txt
	cat doc/runs/tcq_overdrive.txt

# the datasheet's curves, from the recorded runs in doc/runs/, and its area estimate, which KLayout
# prints from the kit's PCells of every device and Yosys's mapping of the logic
.PHONY: datasheet-plots
datasheet-plots: doc/thr_error.png doc/tcq_overdrive.png build/datasheet/area.txt
	cat build/datasheet/area.txt

doc/thr_error.png: doc/plots/thr_error.py doc/runs/signoff_slicer.txt doc/runs/thr_corners.txt doc/runs/thr_seeds.txt | $(VENV_READY)
	$(PYTHON) $^ $@

doc/tcq_overdrive.png: doc/plots/tcq_overdrive.py doc/runs/tcq_overdrive.txt | $(VENV_READY)
	$(PYTHON) $^ $@

build/datasheet/area.txt: doc/plots/area.py $(NETLISTS) spice/core.spice rtl/slicer_ctrl.sv
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< >$@.partial
	mv $@.partial $@

# the model's records, too long for CI: residual statistics over 20000 parts a corner and symbol error
# ratio against eye amplitude, from the parameter files that the model bench saved (doc/runs), with
# their plots in doc/
.PHONY: model-records
model-records: $(VENV_READY)
	$(PYTHON) model/records.py doc $(foreach corner,tt ss_cold ss_hot ff_hot,doc/runs/model_parameters_$(corner).json)
