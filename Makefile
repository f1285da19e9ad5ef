# Cenrad DAC: stimulus, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/cenrad.toml

.PHONY: check test stimulus stimulus-check signoff sine bench inl-full layout layout-plot datasheet plots rtl logic flow model-mc

# What CI runs. The tests take one core for about a minute, so they run beside the
# sign-off rather than ahead of it.
check: stimulus-check layout rtl
	@$(MAKE) --no-print-directory -j 2 test signoff

# the drawn core, from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	$(MAGIC) layout/cenrad_core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep -q "Generating output for cell cenrad_core" build/layout.log || (tail -20 build/layout.log; exit 1)
	@echo "wrote build/layout/cenrad_core.gds"

# a picture of the drawn core for the docs
layout-plot: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot.py build/layout/cenrad_core.gds doc/plots/core_layout.png

# The datasheet's generated tables and its plots, from the folders of the two signoff
# runs, e.g. make datasheet plots WHOLE=../ci/build/signoff/cenrad CORE=../ci/build/signoff/cenrad_core.
# The commit is read from git in the run folder unless COMMIT is given, the date from
# report.json unless DATE is.
WHOLE ?= build/signoff/cenrad
CORE ?= build/signoff/cenrad_core
datasheet:
	$(PYTHON) -m cenrad.datasheet --doc doc/datasheet.md \
		--run signoff/cenrad.toml $(WHOLE) --run signoff/cenrad_core.toml $(CORE) \
		$(if $(COMMIT),--commit $(COMMIT)) $(if $(DATE),--date $(DATE))

plots: layout-plot
	$(PYTHON) -m cenrad.plots all doc/plots $(WHOLE)

# cenrad_ctrl compiled for d_cosim in the func and sine benches
rtl: build/rtl/cenrad_ctrl.vvp
build/rtl/cenrad_ctrl.vvp: rtl/cenrad_ctrl.sv rtl/cenrad_sine_table.svh
	@mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ rtl/cenrad_ctrl.sv

# the logic's Icarus benches and its stock OpenROAD flow, as signoff runs them
logic:
	$(PYTHON) rtl/tb/run.py
flow:
	flow/run_flow.sh

test:
	$(PYTHON) -m pytest -q

# the code lists that the transient benches play
stimulus:
	$(PYTHON) -m cenrad.nco
	$(PYTHON) -m cenrad.stimulus
	$(PYTHON) -m cenrad.startup

stimulus-check:
	$(PYTHON) -m cenrad.nco --check
	$(PYTHON) -m cenrad.stimulus --check
	$(PYTHON) -m cenrad.startup --check

# Every configuration in signoff/, whole and side by side, with the cores shared out so
# that no more simulations run than there are cores (two runs of eight each, sixteen on
# eight cores, put 9 to 11 minutes on an inl sample where about 4 is usual). The core's run
# (SIGNOFF_CORE_JOBS) is mostly serial (DRC, LVS, extraction) and then one short bench
# on 30 samples, so on one core it still ends in the first half of the whole circuit's
# run, which takes the rest. Each run's output is printed once it ends.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)
SIGNOFF_CORE_JOBS ?= 1
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		jobs=$$(( $(CORES) - $(SIGNOFF_CORE_JOBS) )); \
		[ "$$name" = cenrad_core ] && jobs=$(SIGNOFF_CORE_JOBS); \
		[ "$$jobs" -ge 1 ] || jobs=1; \
		rm -f build/$$name.signoff.status; \
		( signoff run $$config -j $$jobs > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status; \
		  echo "signoff run $$config ended: $$(tail -1 build/$$name.signoff.log)" ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/$$name.signoff.log; \
		[ "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# the main job: the whole DAC plays the sine at typical
sine:
	signoff sim $(CONFIG) sine --corner tt

# one bench at one corner, e.g. make bench BENCH=settle CORNER=slow_cold
BENCH ?= func
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Full INL and DNL, every code played with the clock held low as in the inl bench, too
# long for CI: eight parts side by side (benches/inl_sweep_0.sp to _7.sp), each sharing
# its last code with the next part. SAMPLES=2 plays mismatch samples 1 and 2, each the
# same draw as that sample of the inl bench. long/cenrad_inl.toml draws no layout, so
# the core is its schematic. cenrad.post sweep prints the figures of each run.
SAMPLES ?= 0
INL_JOBS ?= 8
INL_OUT ?= build/signoff/cenrad_inl.sim
INL_PARTS := $(sort $(basename $(notdir $(wildcard benches/inl_sweep_*.sp))))
inl-full:
	signoff sim long/cenrad_inl.toml $(INL_PARTS) --corner $(CORNER) --samples $(SAMPLES) \
		-j $(INL_JOBS) --out $(INL_OUT)
	@runs=$$(ls $(INL_OUT)/spec/inl_sweep_0); [ -n "$$runs" ] || exit 1; \
	for run in $$runs; do \
		echo "== full play $$run"; \
		$(PYTHON) -m cenrad.post sweep $(INL_OUT)/spec/inl_sweep_*/$$run || exit 1; \
	done

# Monte Carlo of the error model's ladder: the spread of the units and switches comes
# from model runs on MC_SAMPLES mismatch samples at tt, then 2000 sets of 30 ladders
# are drawn from it with a fixed seed (design review R6).
MC_SAMPLES ?= 30
MC_JOBS ?= 3
MC_OUT ?= build/signoff/model_mc
model-mc:
	signoff sim $(CONFIG) model --corner tt --samples $(MC_SAMPLES) -j $(MC_JOBS) --out $(MC_OUT)
	$(PYTHON) -m cenrad.model mc --seed 1 $(MC_OUT)/spec/model/tt_sample_*
