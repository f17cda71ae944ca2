CONFIG      := signoff/saplow.toml
CORE_CONFIG := signoff/saplow_core.toml
SIGNOFF     := signoff
PYTHON      := python3
PYTHON_EXE  ?= /opt/eda/bin/python3
SIMDIR      := build/signoff/saplow.sim.track_hold/spec/track_hold/tt
DEPS        := build/.python-deps
CORNERS     := tt,ss_hot,ss_cold,ff_cold

export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_NO_CACHE_DIR := 1

.PHONY: test pytest signoff signoff-models signoff-core sim gds layout tools ron-sweep crossings mismatch-offset extracted-margins extracted-offset pair-form extracted-prelayout sfdr-sweep datasheet-plots clean

test: pytest signoff

# Python packages the project imports
$(DEPS): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test,plot]"
	@mkdir -p build && touch $@

# machine tools: a missing one fails here
tools:
	@for tool in ngspice $(SIGNOFF) klayout magic netgen iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; done
	@test -x "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE ($(PYTHON_EXE)) with the klayout module is missing" >&2; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "make: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
	@test -n "$$FLOW_HOME" && test -f "$$FLOW_HOME/Makefile" || { echo "make: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
	@test -f "$$(dirname "$$(command -v ngspice)")/../lib/ngspice/ivlng.so" || { echo "make: ngspice's d_cosim library ivlng.so is missing" >&2; exit 1; }

pytest: $(DEPS) tools
	$(PYTHON) -m pytest -q

# drawn core: GDS and PNG, extraction, fingers merged but the pair's (XP, XN)
gds: tools
	@mkdir -p build/layout doc/img
	$(PYTHON_EXE) layout/saplow_core.py build/layout/saplow_core.gds doc/img/saplow_core_layout.png

layout: gds
	$(SIGNOFF) extract $(CORE_CONFIG) saplow_core -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/saplow_core.spice build/extracted/saplow_core_merged.spice XP XN

# 6 cores or more: both configurations at once, the core's four SFDR runs on 4 cores
# and the schematic's on the rest, never more simulations than cores; fewer: one after
# the other, as two at once on 2 cores doubled each run's wall time
# and brought the longest SFDR run near signoff's 30 minutes
CORES := $(shell nproc)
signoff: $(DEPS) tools layout
	@mkdir -p build; status=0; \
	if [ $(CORES) -ge 6 ]; then \
	  $(SIGNOFF) run $(CONFIG) -j $$(($(CORES) - 4)) > build/signoff-models.log 2>&1 & models=$$!; \
	  $(SIGNOFF) run $(CORE_CONFIG) -j 4 > build/signoff-core.log 2>&1 & core=$$!; \
	  wait $$models || status=1; wait $$core || status=1; \
	else \
	  $(SIGNOFF) run $(CONFIG) > build/signoff-models.log 2>&1 || status=1; \
	  $(SIGNOFF) run $(CORE_CONFIG) > build/signoff-core.log 2>&1 || status=1; \
	fi; \
	cat build/signoff-models.log build/signoff-core.log; exit $$status

signoff-models: $(DEPS) tools
	$(SIGNOFF) run $(CONFIG)

signoff-core: $(DEPS) layout
	$(SIGNOFF) run $(CORE_CONFIG)

sim: $(DEPS) tools
	$(SIGNOFF) sim $(CONFIG) track_hold --corner tt
	$(PYTHON) tools/plot_sim.py $(SIMDIR)/track_hold.raw doc/img/sim_tt.png

# ---- LONGER RUNS (doc/records/) ----
# each keeps its whole output, a failure too
RECORD = > $(1) 2>&1; status=$$?; cat $(1); exit $$status

# S_IN on-resistance
ron-sweep: $(DEPS) tools
	$(SIGNOFF) sim $(CONFIG) ron_sweep --corner tt,ss_cold,ss_hot,ff_cold $(call RECORD,doc/records/ron_sweep.txt)

# crossings no corner holds
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_hot_rclow,ff_cold_rchigh
crossings: $(DEPS) tools
	( status=0; \
	  for bench in track_noise preamp_loop ota_ac hold_loop cmfb_loop clkgen; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) || status=1; done; \
	  $(SIGNOFF) sim $(CONFIG) clkgen --corner ss_cold --at vdd=3.6 --at dvdd=1.08 || status=1; \
	  $(SIGNOFF) sim $(CONFIG) clkgen --corner ff_cold --at vdd=3.0 --at dvdd=1.32 --at temp=85 || status=1; \
	  $(SIGNOFF) sim benches/crossings.toml settle --corner $(CROSSINGS),ff_hot_hv,tt_hot_lv || status=1; \
	  exit $$status ) \
	  $(call RECORD,doc/records/crossings.txt)

# zero-input offset, 10 mismatch seeds
mismatch-offset: $(DEPS) tools
	( $(SIGNOFF) sim $(CONFIG) offset --corner $(CORNERS) --samples 10; status=$$?; \
	  $(PYTHON) tools/offset_table.py build/signoff/saplow.sim.offset/spec/offset || status=1; exit $$status ) \
	  $(call RECORD,doc/records/mismatch_offset.txt)

# zero-input offset on the extracted core (the pair as its 32 drawn fingers), 10 mismatch
# seeds, two simulations at a time
extracted-offset: $(DEPS) layout
	( $(SIGNOFF) sim $(CORE_CONFIG) offset --corner $(CORNERS) --samples 10 -j 6; status=$$?; \
	  $(PYTHON) tools/offset_table.py build/signoff/saplow_core.sim.offset/spec/offset || status=1; exit $$status ) \
	  $(call RECORD,doc/records/extracted_offset.txt)

# the pair's model forms: one side as ng=16 and as 16 fingers (pair_form, schematic
# voltages), a drawn finger and row extracted against their schematic (pair_device), and
# track_noise on the extracted core as signoff runs it and, at tt, with every finger
# merged, the pair's too
PAIR_CONFIG := benches/pair_device.toml
ALL_MERGED  := build/extracted/saplow_core_all_merged.spice
pair-form: $(DEPS) layout
	( $(SIGNOFF) sim $(CONFIG) pair_form --corner $(CORNERS) -j 2 && \
	  for log in build/signoff/saplow.sim.pair_form/spec/pair_form/*/post.log; do echo "== $$log"; cat $$log; done && \
	  $(PYTHON_EXE) layout/pair_device.py build/layout && \
	  $(SIGNOFF) extract $(PAIR_CONFIG) pair_dev1 pair_dev16 && \
	  $(SIGNOFF) sim $(PAIR_CONFIG) pair_device --corner tt && \
	  $(SIGNOFF) sim $(PAIR_CONFIG) pair_device --corner tt --schematic && \
	  $(SIGNOFF) sim $(CORE_CONFIG) track_noise --corner $(CORNERS) -j 2 && \
	  $(PYTHON) layout/merge_fingers.py build/extracted/saplow_core.spice $(ALL_MERGED) && \
	  $(SIGNOFF) sim $(CORE_CONFIG) track_noise --corner tt -D merged=$(ALL_MERGED) ) \
	  $(call RECORD,doc/records/pair_form.txt)

# the extracted rows with every device at pre_layout=1: Magic's deck does not supply the
# gate overlap and fringe that pre_layout=0 takes out of the model ("The pair's model form
# and offset", second section)
PL1_MERGED := build/extracted/saplow_core_merged_pl1.spice
extracted-prelayout: $(DEPS) layout
	( sed 's/pre_layout=0/pre_layout=1/' build/extracted/saplow_core_merged.spice > $(PL1_MERGED) && \
	  test $$(grep -c 'pre_layout=1' $(PL1_MERGED)) -eq $$(grep -c 'pre_layout=0' build/extracted/saplow_core_merged.spice) && \
	  $(SIGNOFF) sim $(CORE_CONFIG) track_noise --corner $(CORNERS) -D merged=$(PL1_MERGED) -j 2 && \
	  $(SIGNOFF) sim $(CORE_CONFIG) sfdr --corner $(CORNERS) -D merged=$(PL1_MERGED) -j 4 ) \
	  $(call RECORD,doc/records/extracted_prelayout.txt)

# margins on the extracted core
extracted-margins: $(DEPS) layout
	( $(SIGNOFF) sim $(CORE_CONFIG) power --corner $(CORNERS) && \
	  $(SIGNOFF) sim $(CORE_CONFIG) total_noise --corner $(CORNERS) --at temp=85 && \
	  $(SIGNOFF) sim $(CORE_CONFIG) hold_loop --corner $(CORNERS) && \
	  $(SIGNOFF) sim $(CORE_CONFIG) preamp_loop --corner $(CORNERS) && \
	  $(SIGNOFF) sim $(CORE_CONFIG) settle --corner $(CORNERS) ) \
	  $(call RECORD,doc/records/extracted_margins.txt)

# SFDR against the input frequency, extracted core: odd bins of the 64-point record,
# 1.875 to 19.375 MHz (31 is the last below fs/2), at tt and ss_cold (the row's worst);
# SWEEP_JOBS runs at once, ~13 CPU-minutes each. The sfdr rows hold at bin 15 only, so
# their misses at other bins are printed and the status recorded; a run that gives no
# figure fails the plot, and so the target.
SWEEP_BINS := 3,7,15,23,31
SWEEP_JOBS ?= 3
sfdr-sweep: $(DEPS) layout
	( echo "sfdr-sweep: SFDR against the input bin, extracted core in the whole circuit"; \
	  echo "command: $(SIGNOFF) sim $(CORE_CONFIG) sfdr --corner tt,ss_cold --at bin=$(SWEEP_BINS) -j $(SWEEP_JOBS)"; \
	  echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip layout benches || echo ' (with changes)')"; \
	  echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  $(SIGNOFF) sim $(CORE_CONFIG) sfdr --corner tt,ss_cold --at bin=$(SWEEP_BINS) -j $(SWEEP_JOBS) \
	    --out build/signoff/sfdr_sweep; echo "signoff exit status $$?" ) \
	  $(call RECORD,doc/records/sfdr_sweep.txt)
	$(PYTHON) tools/plot_datasheet.py build/signoff sweep

# datasheet PNGs from the results of make test
datasheet-plots: $(DEPS)
	$(PYTHON) tools/plot_datasheet.py build/signoff

clean:
	rm -rf build

# ---- DATASHEET ----
.PHONY: datasheet pd-power

# results table from the sign-off runs of make test
datasheet: $(DEPS)
	$(PYTHON) tools/datasheet_table.py build/signoff --datasheet doc/datasheet.md
	$(PYTHON) tools/datasheet_table.py build/signoff --datasheet README.md

# power-down supply current, CLK running and stopped
pd-power: $(DEPS) tools
	( echo "pd_power: supply power with PD high, CLK running and CLK stopped, schematic"; \
	  echo "command: $(SIGNOFF) sim $(CONFIG) pd_power --corner $(CORNERS)"; \
	  echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  $(SIGNOFF) sim $(CONFIG) pd_power --corner $(CORNERS) ) \
	  $(call RECORD,doc/records/pd_power.txt)

# ---- CONTROL LOGIC CASES ----
.PHONY: ctrl-cases
# Each test case in tests/cases/ctrl_*.patch on a copy of the project: the logic bench
# and the whole circuit with saplow_ctrl at tt. A missed row is the expected outcome of
# a case, so each run's exit status is printed into the record and the target goes on.
CTRL_CASES := $(wildcard tests/cases/ctrl_*.patch)
ctrl-cases: $(DEPS) tools
	@mkdir -p build/cases
	( for case in $(CTRL_CASES); do \
	    name=$$(basename $$case .patch); copy=build/cases/$$name; \
	    ( echo "== $$name: $$(head -n 1 $$case)"; \
	      rm -rf $$copy && mkdir -p $$copy && \
	      rsync -a --exclude build --exclude .git ./ $$copy/ && \
	      ( cd $$copy && patch -p1 -s < $$case ) || exit 1; \
	      ( cd $$copy && $(SIGNOFF) sim $(CONFIG) logic ); echo "logic bench exit status $$?"; \
	      ( cd $$copy && $(SIGNOFF) sim $(CONFIG) startup --corner tt ); echo "startup exit status $$?" \
	    ) > $$copy.log 2>&1 & pids="$$pids $$!"; \
	  done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	  cat build/cases/*.log; exit $$status ) $(call RECORD,doc/records/ctrl_cases.txt)
