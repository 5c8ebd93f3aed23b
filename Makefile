# PUNDEX: build, main lock run and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_027C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup layout layout-png lock tuning logic-tb phase-noise drift crossings test test-steps unit signoff-all cpu pending clean

all: tables rtl-cosim

include tables/tables.mk
include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# dco_core's layout from its Magic script; signoff reads the GDS, which is never committed
layout: build/layout/dco_core.gds
build/layout/dco_core.gds: layout/dco_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dco_core.tcl

# plot of dco_core's layout
layout-png: build/layout/dco_core.gds
	$(PYTHON) scripts/plot_layout.py build/layout/dco_core.gds doc/dco_core_layout.png

# main job: the loop bench at the typical corner (settling and transistor runs), and its plots
lock: setup all
	$(SIGNOFF) sim signoff/pundex.toml loop --corner $(CORNER)
	$(PYTHON) scripts/plot_lock.py build/signoff/pundex.sim.loop/spec/loop/$(CORNER) doc

# tuning curves of the DCO at every corner
tuning: setup
	$(SIGNOFF) sim signoff/pundex.toml dco_range
	$(PYTHON) scripts/plot_tuning.py build/signoff/pundex.sim.dco_range/spec/dco_range doc/tuning_curve.png

# the logic's cocotb bench alone
logic-tb: setup
	$(PYTHON) tests/cocotb/run.py --suite logic

# phase noise by source at tt, from the model on the committed parameter set
phase-noise: setup
	$(PYTHON) model/plot_noise.py tests/cases/params_tt_027C_1v80.toml doc/phase_noise.png

# kp and ki by a sweep at every corner over four seeds, outside CI: the committed parameter sets,
# or a model bench's (make kp-sweep SWEEP_SETS="build/signoff/.../params_CORNER.toml ...")
SWEEP_SETS ?= tests/cases/params_tt_027C_1v80.toml tests/cases/params_ss_105C_1v71.toml tests/cases/params_ff_n40C_1v89.toml
.PHONY: kp-sweep
kp-sweep: setup
	mkdir -p build/kp_sweep
	$(PYTHON) model/sweep.py --out build/kp_sweep/sweep.md $(SWEEP_SETS)

# the DCO's phase noise by source at each corner, outside CI: the table for the design notes
NOISE_CORNERS = tt_027C_1v80 ss_105C_1v71 ff_n40C_1v89
.PHONY: noise-budget
noise-budget: setup layout
	@for c in $(NOISE_CORNERS); do $(SIGNOFF) sim model/noise_budget.toml noise_budget --corner $$c || exit 1; done
	$(PYTHON) model/noise_budget.py --table build/noise_budget/table.md

# E2, outside CI: cold starts over 16 start phases of fb and relocks over 16 return phases, N = 8 and 16,
# four seeds, and the search sweep over sixteenths of ck_sd's period and eighths of a band step, around each
# committed parameter set (CI's model suite runs every fourth phase, and eighths and quarters of the sweep)
PHASE_SETS ?= tests/cases/params_tt_027C_1v80.toml tests/cases/params_ss_105C_1v71.toml tests/cases/params_ff_n40C_1v89.toml
.PHONY: phases
phases: setup
	@mkdir -p build/phases
	@status=0; for p in $(PHASE_SETS); do c=$$(basename $$p .toml); \
	  echo "== phases $$c"; \
	  $(PYTHON) tests/cocotb/run.py --suite phases --params $$p --build build/phases/$$c \
	    > build/phases/$$c.out 2> build/phases/$$c.log || status=1; \
	  grep -E '^(cold start|relock|search sweep) N' build/phases/$$c.log; cat build/phases/$$c.out; \
	done; exit $$status

# D6, outside CI: the model through a 5 % supply ramp over 10 us at N = 8 and 16 on each committed parameter
# set, at the corner's measured sensitivity (tests/cases/dco_supply.toml) and the plan's 1 % per 100 mV, and the
# logic's cocotb ramps around the tt set with the slew gear on (SUPPLY_SENSITIVITY="2.6 tt_027C_1v80=..." adds cases)
SUPPLY_SENSITIVITY ?=
.PHONY: supply
supply: setup
	@mkdir -p build/supply
	$(PYTHON) model/supply.py $(PHASE_SETS) $(if $(strip $(SUPPLY_SENSITIVITY)),--sensitivity $(SUPPLY_SENSITIVITY)) \
	  2> build/supply/ramps.log
	@echo "each ramp: build/supply/ramps.log"
	$(PYTHON) tests/cocotb/run.py --suite supply --params tests/cases/params_tt_027C_1v80.toml \
	  --build build/supply/cocotb 2> build/supply/cocotb.log
	@echo "the logic's ramps with its slew gear on: build/supply/cocotb.log"

# R7, outside CI: calibrated at one temperature end, ramped to the other in lock
drift: setup all
	$(SIGNOFF) sim model/drift.toml drift --corner $(CORNER)

# the analog top's floorplan: block sizes from the netlists and dco_core's GDS, each net's wire load, the plot,
# and a check that the top's cw_ lines carry those loads
.PHONY: floorplan
floorplan: setup layout
	$(PYTHON) scripts/floorplan.py --png doc/floorplan.png --check analog/pundex_analog.spice

# the specification's crossing corners, once, outside CI: each block's shortest bench, and the drawn dco_core's
# benches; each corner is NAME:TEMP, and the run is held at the corner's own temperature, since a bench whose
# rows all sit at one temperature (dac_ratio_tb) would otherwise run there
CROSSING_BENCHES = cosim_tb bias_gen_tb dac_tb dac_ratio_tb div_tb restore_tb out_buf_tb dco_headroom dco_tb \
  dco_core_tb dco_step_tb bbpd_tb startup dco_fixed_codes
CROSSING_CORNERS = ss_n40C_1v71:-40 ff_105C_1v71:105 ss_105C_1v71_rclow:105 ff_n40C_1v89_rchigh:-40
crossings: setup all layout
	@for b in $(CROSSING_BENCHES); do for ct in $(CROSSING_CORNERS); do c=$${ct%%:*}; t=$${ct##*:}; \
	  $(SIGNOFF) sim benches/crossings.toml $$b --corner $$c --at temp=$$t --samples 0 \
	    || echo "crossing run $$b at $$c failed"; \
	done; done

# the command CI calls: everything below, with its total CPU printed and held to the budget
test:
	@$(PYTHON) scripts/cpu_total.py $(MAKE) --no-print-directory test-steps

# the CPU table and the pending list print whatever the verdict; the gm/ID and delay tables are a
# design aid that no test reads (their scripts' unit tests run on tests/cases), so `make tables` builds
# them outside the test command, whose CPU they would take (about 5 CPU-minutes)
test-steps: setup rtl-cosim layout unit rtl-test
	@status=0; $(MAKE) --no-print-directory signoff-all || status=1; \
	$(MAKE) --no-print-directory cpu || status=1; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

# signoff's jobs: half the physical cores, so that the decks do not crowd each other's caches (scripts/cores.py)
SIGNOFF_JOBS ?= $(shell $(PYTHON) scripts/cores.py --half)

signoff-all:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c -j $(SIGNOFF_JOBS)"; \
	  $(SIGNOFF) run $$c -j $(SIGNOFF_JOBS) | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' ; \
	done

cpu:
	$(PYTHON) scripts/cpu_minutes.py build/signoff

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
