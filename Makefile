PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES := strongarm trimcap srlatch trimdrv caltg clkbuf ladder
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
HARNESSES := $(patsubst benches/%.sv,build/rtl/%.vvp,$(wildcard benches/*_harness.sv))

.PHONY: all netlists rtl sim test pytest signoff clean

all: netlists rtl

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

# one bench by hand at the typical corner: build/sim/NAME/ holds the deck, its log and its record
sim-%: netlists rtl
	benches/run_tt.sh benches/$*.sp build/sim/$*
	@if [ -f meas/$*.py ]; then $(PYTHON) meas/$*.py build/sim/$*/record.txt; else grep -i '^[a-z_]* *= ' build/sim/$*/run.log; fi

# the main job: the whole slicer calibrating and decoding PAM4 at typical, and a plot of its decisions
sim: sim-pam4
	$(PYTHON) meas/plot_pam4.py build/sim/pam4/record.txt docs/pam4_decisions.png

pytest: netlists rtl
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build

# failed checks are figures, so they leave make alone; a bench that cannot run stops it
.PHONY: rtl-check
rtl-check: build/rtl/rtl_bench.vvp
	vvp -n $< >build/rtl/rtl_bench.log; status=$$?; cat build/rtl/rtl_bench.log; \
	  test $$status -eq 0 && grep -q '^failures = [0-9]' build/rtl/rtl_bench.log \
	  && grep -q '^unknown_outputs = [0-9]' build/rtl/rtl_bench.log
