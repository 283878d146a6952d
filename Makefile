
XSCHEM := xschem -q -x -n -s -r --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
          --tcl 'set undo_type memory; set top_is_subckt 1'
LEAVES := virma_core virma_bias virma_dac virma_comparator virma_powerdown
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
COSIM := build/cosim/virma_search_cosim.so
BENCHES := ac linearity sensor wake powerdown model logic reset flow gain_setting gain_change
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists cosim flow sims blocks logic reset layout route-caps lef layout-png plots test unit lint signoff mismatch gain-margin crossings trim macro-wake sweeps clean

all: build sims

build: netlists cosim flow

netlists: $(NETLISTS)

# LEAF NETLISTS
# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }
	@! grep -i 'not found\|missing' build/xschem/$*.log

# SEARCH LOGIC FOR D_COSIM
# vlnggen names its output after the first .v file, so the wrapper is copied as one.
cosim: $(COSIM)

$(COSIM): rtl/virma_search.sv rtl/virma_search_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/virma_search_cosim.sv build/cosim/virma_search_cosim.v
	cd build/cosim && ngspice vlnggen virma_search_cosim.v ../../rtl/virma_search.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# STOCK FLOW OF THE SEARCH LOGIC
# ORFS writes under build/flow only. The power-down bench simulates the routed
# gate netlist in kit transistors, and the converter stops the build if a buffer
# stands ahead of the clock gate.
FLOW_SOURCES := rtl/virma_search.sv flow/run.sh flow/config.mk flow/virma_search.sdc \
                flow/keep_clock_gate.tcl flow/post_cts.tcl flow/pins.tcl flow/pdn.tcl

flow: build/flow/virma_search.spice

build/flow/virma_search.v: $(FLOW_SOURCES)
	flow/run.sh build/flow

build/flow/virma_search.spice: build/flow/virma_search.v flow/netlist_to_spice.py
	python3 flow/netlist_to_spice.py $< --clock clk \
	  --ports "clk pd cmp code4 code3 code2 code1 code0 done" > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# DRAWN LEAVES
# Each leaf's script draws it in its own working folder, where Magic writes the
# GDS, and prints the sizes of any well junction that the extraction does not see.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/virma_*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS) build/layout/virma.gds

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; exit 1; }
	mv build/layout/$*/$*.gds $@
	@grep '^well' build/layout/$*/magic.log || true

# MACRO
# The top level places the drawn leaves, the flow's routed logic and the kit's
# interface cells. The logic's pin positions are typed into the script, so a
# new placement of the logic shows up as an LVS failure of the macro.
build/layout/virma.gds: layout/virma.tcl layout/primitives.tcl $(LAYOUTS) build/flow/virma_search.spice
	@rm -rf build/layout/virma && mkdir -p build/layout/virma
	cd build/layout/virma && $(MAGIC) ../../../layout/virma.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/layout/virma/virma.gds || { cat build/layout/virma/magic.log; exit 1; }
	mv build/layout/virma/virma.gds $@

# What the top level's routes add to each net between the leaves: the
# macro's extraction less each leaf's own, for the loads include. Not part of
# the checks.
route-caps: layout
	signoff extract signoff/macro.toml virma
	signoff extract signoff/virma.toml $(LEAVES)
	python3 layout/route_caps.py build/extracted

# LEF ABSTRACT OF THE MACRO
lef: build/layout/virma.lef

build/layout/virma.lef: build/layout/virma.gds layout/abstract.tcl
	@rm -rf build/layout/abstract && mkdir -p build/layout/abstract
	cd build/layout/abstract && $(MAGIC) ../../../layout/abstract.tcl < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/layout/abstract/virma.lef || { cat build/layout/abstract/magic.log; exit 1; }
	mv build/layout/abstract/virma.lef $@

# The pictures in the documents; not part of the checks.
layout-png: layout
	@for cell in $(DRAWN) virma; do \
	  $(PYTHON_EXE) layout/render_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# DATASHEET PLOTS
# Not part of the checks. matplotlib goes into a virtual environment under build/.
# A missed row (NF) makes signoff sim exit 1, so its status is not used; the
# plot script fails on any missing table instead.
PLOT_PYTHON := build/plotenv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install --quiet matplotlib numpy

plots: build layout-png $(PLOT_PYTHON)
	@rm -rf build/plots && mkdir -p build/plots doc/plots
	signoff sim signoff/virma.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 3 \
	  --out build/plots/ac > build/plots/ac.txt 2>&1 || true
	signoff sim signoff/virma.toml wake --corner tt --samples 0 \
	  --out build/plots/wake > build/plots/wake.txt 2>&1 || true
	$(PLOT_PYTHON) benches/datasheet_plots.py build/plots/ac build/plots/wake doc/plots

# BENCHES AT THE TYPICAL CORNER
# Side by side, each in its own folder. A missed row is printed and left to
# signoff run; a bench that measures nothing stops make.
SIM_RUNS := $(BENCHES:%=build/sims/%.txt)

sims: build layout
	@rm -rf build/sims && mkdir -p build/sims
	@$(MAKE) --no-print-directory -j 8 $(SIM_RUNS)

build/sims/%.txt:
	@signoff sim signoff/virma.toml $* --corner tt --samples 0 --out build/sims/$* > $@.tmp 2>&1; \
	  cat $@.tmp; \
	  ! grep -q 'not measured\|SIGNOFF ERROR' $@.tmp || exit 1; \
	  mv $@.tmp $@

# BLOCK BENCHES AT THE TYPICAL CORNER
# Design runs of one block each; they probe devices by name, so they need --schematic.
blocks: netlists
	@for bench in core_op dac_codes comparator_hysteresis im2_shares gain_step; do \
	  signoff sim benches/blocks/blocks.toml $$bench --corner tt --samples 0 --schematic || exit 1; \
	done

# SEARCH LOGIC IN ICARUS
# The logic and reset commands of signoff/virma.toml. Each bench prints its
# figure as the last step of its sequence, so a failed compile or a run that
# stops early prints no figure and exits non-zero. Under signoff the run
# folder is its own $SIGNOFF_DIR.
MODEL ?= model/virma_model.sv
LOGIC_RUN = $(or $(SIGNOFF_DIR),build/logic)
IVERILOG := iverilog -g2012 -Wall

logic:
	@mkdir -p $(LOGIC_RUN)
	@$(IVERILOG) -s virma_search_bench -o $(LOGIC_RUN)/logic.vvp \
	  benches/logic/virma_search_bench.sv rtl/virma_search.sv $(MODEL)
	@vvp -n $(LOGIC_RUN)/logic.vvp > $(LOGIC_RUN)/logic.log 2>&1 \
	  && grep -q '^failures = ' $(LOGIC_RUN)/logic.log \
	  || { grep -v '^failures = ' $(LOGIC_RUN)/logic.log; exit 1; }
	@cat $(LOGIC_RUN)/logic.log

reset:
	@mkdir -p $(LOGIC_RUN)
	@$(IVERILOG) -s virma_search_reset_test -o $(LOGIC_RUN)/reset.vvp \
	  benches/logic/virma_search_reset_test.sv rtl/virma_search.sv
	@vvp -n $(LOGIC_RUN)/reset.vvp > $(LOGIC_RUN)/reset.log 2>&1 \
	  && grep -q '^unknown_outputs = ' $(LOGIC_RUN)/reset.log \
	  || { grep -v '^unknown_outputs = ' $(LOGIC_RUN)/reset.log; exit 1; }
	@cat $(LOGIC_RUN)/reset.log

# RECORDED RUNS
# Too long for CI. Each run's output, failures too, goes into its record under doc/.
# The gain-margin and trim targets rerun a part of a record and put it in place
# of the same sections, keeping the others. Runs go two at a time at most, into
# RUNS (make trim RUNS=/elsewhere keeps them out of the worktree).
RUNS := build
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_low_rc_hot ss_low_rc_cold ff_high_rc_hot ff_high_rc_cold
TRIM_CORNERS := $(CORNERS) tt_iref_low tt_iref_high
SECOND_SEED := 7
SEARCH_TOP := ss_low_rc_hot
RECORD_CORES := 2

mismatch: build layout
	@rm -rf $(RUNS)/mismatch && mkdir -p $(RUNS)/mismatch
	@for corner in $(CORNERS); do \
	  for bench in ac sensor; do \
	    echo "$$bench at $$corner, 30 samples"; \
	    signoff sim signoff/virma.toml $$bench --corner $$corner --samples 30 -j $(RECORD_CORES) \
	      --out $(RUNS)/mismatch/run > $(RUNS)/mismatch/$${bench}_$$corner.txt 2>&1 || true; \
	  done; \
	done
	@echo "ac at ss_cold, 30 samples, seed $(SECOND_SEED)"
	@signoff sim signoff/virma.toml ac --corner ss_cold --samples 30 --seed $(SECOND_SEED) -j $(RECORD_CORES) \
	  --out $(RUNS)/mismatch/run > $(RUNS)/mismatch/ac_ss_cold_seed$(SECOND_SEED).txt 2>&1 || true
	@for corner in ss_hot ff_cold; do \
	  echo "wake at $$corner, 10 samples"; \
	  signoff sim signoff/virma.toml wake --corner $$corner --samples 10 -j $(RECORD_CORES) \
	    --out $(RUNS)/mismatch/run > $(RUNS)/mismatch/wake_$$corner.txt 2>&1 || true; \
	done
	python3 benches/run_record.py mismatch $(RUNS)/mismatch > $(RUNS)/mismatch.rst
	mv $(RUNS)/mismatch.rst doc/mismatch.rst

# The ac bench at ss_cold under both seeds.
gain-margin: build layout
	@rm -rf $(RUNS)/gain-margin && mkdir -p $(RUNS)/gain-margin
	@echo "ac at ss_cold, 30 samples"
	@signoff sim signoff/virma.toml ac --corner ss_cold --samples 30 -j $(RECORD_CORES) \
	  --out $(RUNS)/gain-margin/run > $(RUNS)/gain-margin/ac_ss_cold.txt 2>&1 || true
	@echo "ac at ss_cold, 30 samples, seed $(SECOND_SEED)"
	@signoff sim signoff/virma.toml ac --corner ss_cold --samples 30 --seed $(SECOND_SEED) -j $(RECORD_CORES) \
	  --out $(RUNS)/gain-margin/run_seed > $(RUNS)/gain-margin/ac_ss_cold_seed$(SECOND_SEED).txt 2>&1 || true
	python3 benches/run_record.py mismatch $(RUNS)/gain-margin --update doc/mismatch.rst > $(RUNS)/gain-margin.rst
	mv $(RUNS)/gain-margin.rst doc/mismatch.rst

crossings: build layout
	@rm -rf $(RUNS)/crossings && mkdir -p $(RUNS)/crossings
	@for corner in $(TRIM_CORNERS); do \
	  echo "ac at $$corner"; \
	  signoff sim benches/crossings/crossings.toml ac --corner $$corner --samples 0 \
	    --out $(RUNS)/crossings/run > $(RUNS)/crossings/ac_$$corner.txt 2>&1 || true; \
	done
	@for corner in $(filter-out $(SEARCH_TOP),$(CROSSINGS)); do \
	  for bench in ac linearity sensor powerdown; do \
	    echo "$$bench at $$corner"; \
	    signoff sim benches/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out $(RUNS)/crossings/run > $(RUNS)/crossings/$${bench}_$$corner.txt 2>&1 || true; \
	  done; \
	done
	@for bench in linearity sensor powerdown; do \
	  echo "$$bench at $(SEARCH_TOP)"; \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $(SEARCH_TOP) --samples 0 \
	    --out $(RUNS)/crossings/run > $(RUNS)/crossings/$${bench}_$(SEARCH_TOP).txt 2>&1 || true; \
	done
	@$(MAKE) --no-print-directory $(RUNS)/crossings/ac_$(SEARCH_TOP).txt \
	  $(RUNS)/crossings/ac_$(SEARCH_TOP)_seed$(SECOND_SEED).txt
	python3 benches/run_record.py crossings $(RUNS)/crossings > $(RUNS)/crossings.rst
	mv $(RUNS)/crossings.rst doc/crossings.rst

# The ac bench alone at every corner of the crossing record, side by side,
# then with samples under both seeds where the search reaches its highest codes.
TRIM_RUNS := $(addprefix $(RUNS)/trim/ac_,$(addsuffix .txt,$(TRIM_CORNERS) $(filter-out $(SEARCH_TOP),$(CROSSINGS))))

trim: build layout
	@rm -rf $(RUNS)/trim && mkdir -p $(RUNS)/trim
	@$(MAKE) --no-print-directory -j $(RECORD_CORES) $(TRIM_RUNS)
	@$(MAKE) --no-print-directory $(RUNS)/trim/ac_$(SEARCH_TOP).txt $(RUNS)/trim/ac_$(SEARCH_TOP)_seed$(SECOND_SEED).txt
	python3 benches/run_record.py crossings $(RUNS)/trim --update doc/crossings.rst > $(RUNS)/trim.rst
	mv $(RUNS)/trim.rst doc/crossings.rst

$(RUNS)/trim/ac_%.txt:
	@echo "ac at $*"
	@signoff sim benches/crossings/crossings.toml ac --corner $* --samples 0 \
	  --out $(RUNS)/trim/run_$* > $@ 2>&1 || true

# Each sample run takes every core of the record.
$(RUNS)/crossings/ac_$(SEARCH_TOP).txt $(RUNS)/trim/ac_$(SEARCH_TOP).txt:
	@echo "ac at $(SEARCH_TOP), 30 samples"
	@signoff sim benches/crossings/crossings.toml ac --corner $(SEARCH_TOP) --samples 30 -j $(RECORD_CORES) \
	  --out $(@D)/run_samples > $@ 2>&1 || true

$(RUNS)/crossings/ac_$(SEARCH_TOP)_seed$(SECOND_SEED).txt $(RUNS)/trim/ac_$(SEARCH_TOP)_seed$(SECOND_SEED).txt:
	@echo "ac at $(SEARCH_TOP), 30 samples, seed $(SECOND_SEED)"
	@signoff sim benches/crossings/crossings.toml ac --corner $(SEARCH_TOP) --samples 30 --seed $(SECOND_SEED) \
	  -j $(RECORD_CORES) --out $(@D)/run_samples_seed > $@ 2>&1 || true

# The whole extracted macro with its logic in transistors, at tt.
macro-wake: build layout build/layout/virma.gds
	@rm -rf $(RUNS)/macro-wake && mkdir -p $(RUNS)/macro-wake
	signoff sim signoff/macro.toml macro_wake --corner tt --samples 0 \
	  --out $(RUNS)/macro-wake/run > $(RUNS)/macro-wake/wake_tt.txt 2>&1 || true
	python3 benches/run_record.py macro-wake $(RUNS)/macro-wake > $(RUNS)/macro-wake.rst
	mv $(RUNS)/macro-wake.rst doc/macro_wake.rst

# Each corner fits the model from a fresh model bench run, then sweeps it in Icarus.
sweeps: build layout
	@rm -rf build/sweeps && mkdir -p build/sweeps
	@for corner in $(CORNERS); do \
	  echo "model at $$corner"; \
	  signoff sim signoff/virma.toml model --corner $$corner --samples 0 \
	    --out build/sweeps/run_$$corner > build/sweeps/model_$$corner.txt 2>&1 || true; \
	done
	python3 benches/model_sweeps.py build/sweeps > build/sweeps.rst
	mv build/sweeps.rst doc/sweeps.rst

# CHECKS
test: build unit lint signoff

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

lint:
	verilator --lint-only -Wall rtl/virma_search.sv rtl/virma_search_cosim.sv --top-module virma_search_cosim

# The configurations run side by side. The drawn macro's goes first, since DRC,
# LVS and extraction of the whole layout take longest, with cores for its two
# DRC runs beside the extraction. The models configuration follows with most
# cores.
# Each writes its own folder and log, and the logs are printed in that order.
SIGNOFF_ORDER := signoff/macro.toml signoff/virma.toml \
                 $(filter-out signoff/macro.toml signoff/virma.toml,$(CONFIGS))

signoff: build layout build/layout/virma.gds build/layout/virma.lef
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@rm -rf build/signoff-logs && mkdir -p build/signoff-logs
	@pids=""; \
	for config in $(SIGNOFF_ORDER); do \
	  name=$$(basename $$config .toml); \
	  case $$name in macro) cores=3;; virma) cores=8;; *) cores=2;; esac; \
	  signoff run $$config -j $$cores --out build/signoff/$$name > build/signoff-logs/$$name.txt 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	failed=""; \
	set -- $(SIGNOFF_ORDER); \
	for pid in $$pids; do \
	  wait $$pid || failed="$$failed $$1"; \
	  shift; \
	done; \
	for config in $(SIGNOFF_ORDER); do \
	  echo "== signoff run $$config"; \
	  cat build/signoff-logs/$$(basename $$config .toml).txt; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

clean:
	rm -rf build
