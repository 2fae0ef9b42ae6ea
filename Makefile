LOGIC_SOURCES = rtl/thirlo_logic.sv
CONFIGURATIONS = $(wildcard signoff/*.toml)
SIGNED = $(filter-out %.limits.toml,$(CONFIGURATIONS))

.PHONY: all logic logic-bench flow flow-power test channel tuning first-stage ring2 fast-change mismatch crossed signoff check costs plots layout layout-plot

all: logic

logic: build/logic/replay.vvp build/logic/channel.inc

build/logic/replay.vvp: $(LOGIC_SOURCES) tb/logged_logic.sv tb/replay.sv
	mkdir -p build/logic
	iverilog -g2012 -s replay -o $@ $^

# the channel's schedule, and the dither that the logic launches on it
build/logic/channel.inc: build/logic/replay.vvp thirlo/logic.py
	python3 -m thirlo.logic $@

# the logic's self-checking bench and reset test, outside signoff
logic-bench:
	mkdir -p build/logic/bench
	python3 -m thirlo.logic_bench build/logic/bench

# the logic through the kit's stock OpenROAD flow, routed, into build/flow
flow:
	bash flow/run.sh build/flow

# the routed logic's power at tt in both modes, with the activity of the last signoff run's channel replays; after
# make flow, recorded in build/flow/power.txt
CHANNEL_RUNS = build/signoff/thirlo/spec/channel
flow-power:
	python3 -m thirlo.flow power build/flow $(CHANNEL_RUNS) > build/flow/power.txt && cat build/flow/power.txt

test: logic
	python3 -m pytest -q tests

channel: logic
	signoff sim signoff/thirlo.toml channel --corner tt

tuning:
	signoff sim signoff/thirlo.toml tuning --corner tt

first-stage:
	signoff sim signoff/thirlo.toml first_stage --corner tt

ring2:
	signoff sim signoff/thirlo.toml ring2 --corner tt

fast-change:
	signoff sim signoff/thirlo.toml fast_change --corner tt

# the crossings that the locked corners leave out; doc/crossed_corners.rst records them
crossed: logic
	for bench in ring2 first_stage tuning; do \
	  signoff sim signoff/thirlo.toml $$bench --corner fast --at vdd=1.08; \
	  signoff sim signoff/thirlo.toml $$bench --corner slow --at temp=85; \
	  signoff sim signoff/thirlo.toml $$bench --corner fast --at temp=-20; \
	done

# three fixed seeds of the kit's mismatch models at each corner. Given several corners, signoff sim put the samples
# at tt alone, so each corner has its own call; the nominal run it adds is left out by collect. A failed run is
# recorded, not fatal.
mismatch: logic layout
	rm -rf build/mismatch
	-for corner in tt slow fast; do \
	  signoff sim signoff/thirlo.toml tuning first_stage ring2 --corner $$corner --samples 3 --at fast=0,1 \
	    --out build/mismatch/$$corner > build/mismatch.$$corner.log 2>&1; \
	done
	-signoff sim signoff/thirlo.toml channel --corner tt --samples 3 --at fast=0,1 --out build/mismatch/channel \
	  > build/mismatch.channel.log 2>&1
	for bench in tuning first_stage ring2; do \
	  python3 -m thirlo.mismatch collect $$bench build/mismatch/tt build/mismatch/slow build/mismatch/fast || exit 1; \
	done
	python3 -m thirlo.mismatch collect channel build/mismatch/channel
	python3 -m thirlo.mismatch table doc/mismatch.rst

# the configurations run side by side, each into its own log, printed when all have ended. The drawn blocks'
# configurations run at low priority, so that the channel runs, the longest, keep their cores.
signoff: logic layout
	mkdir -p build/check
	pids=""; for configuration in $(SIGNED); do \
	  case $$configuration in signoff/thirlo.toml) priority=0;; *) priority=19;; esac; \
	  nice -n $$priority signoff run $$configuration > build/check/$$(basename $$configuration .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for configuration in $(SIGNED); do cat build/check/$$(basename $$configuration .toml).log; done; \
	exit $$status

check: test signoff

# analysis time and timepoints of every run of the last signoff run
costs:
	python3 -m thirlo.costs build/signoff/thirlo
	python3 -m thirlo.costs build/signoff/ring1

# doc/tuning.png, from the runs of the last signoff run
plots:
	python3 -m thirlo.plots build/signoff/thirlo/spec

# ring 1 drawn from the kit's PCells; the GDS is built, never committed
KLAYOUT = KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/gds/ring1.gds

build/gds/ring1.gds: layout/ring1.py
	mkdir -p build/gds
	$(KLAYOUT) -rd output=$@ -r layout/ring1.py

# doc/ring1_layout.png
layout-plot: build/gds/ring1.gds
	$(KLAYOUT) -rd gds=$< -rd png=doc/ring1_layout.png -r layout/ring1_png.py
