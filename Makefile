# ============================================================================
# Makefile   netlists, typical run and the sign-off suite
# ============================================================================

SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
CELLS   := lna balun shm ring_div div_balun bias_dac
DRAWN   := div_balun shm ring_div
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
NETLIST := $(CELLS:%=build/%.spice)
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

# signoff starts the benches' python3, so the environment's comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists layout typical test crossings lock-edges plots clean

all: typical

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

netlists: $(NETLIST)

# xschem exits 0 on some failures, so the netlist's subcircuit line is checked
build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Drawn cells, written to build/layout by Magic in batch
layout:
	@rm -rf build/layout && mkdir -p build/layout $(HOME)
	@for cell in $(DRAWN); do \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl </dev/null || exit 1; \
	  test -s build/layout/$$cell.mag || { echo "no build/layout/$$cell.mag"; exit 1; }; \
	done

typical: venv netlists layout
	signoff sim signoff/lirlock.toml chain --corner tt

# The whole circuit's long runs take six cores from the start and the GFSK
# pattern, the longest run, two, so that neither waits behind the short ones
LONG    := signoff/lirlock.toml signoff/gfsk.toml
CONFIGS := $(filter-out %.limits.toml $(LONG),$(wildcard signoff/*.toml))

test: venv netlists layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; \
	signoff run signoff/lirlock.toml -j 6 > build/logs/lirlock.txt 2>&1 & whole=$$!; \
	signoff run signoff/gfsk.toml -j 2 > build/logs/gfsk.txt 2>&1 & pattern=$$!; \
	status=0; \
	for config in $(CONFIGS); do signoff run $$config -j 1 || status=1; done; \
	wait $$pattern || status=1; \
	wait $$whole || status=1; \
	cat build/logs/gfsk.txt build/logs/lirlock.txt; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Each block's shortest bench at the sixteen crossings, outside CI
crossings: netlists layout
	signoff sim bench/block/lna_cross.toml s11 noise -j 8 --out build/crossings/front | tee build/crossings_front.txt
	signoff sim bench/block/shm_cross.toml pole -j 8 --out build/crossings/shm | tee build/crossings_shm.txt
	signoff sim bench/block/ring_cross.toml span -j 8 --out build/crossings/ring | tee build/crossings_ring.txt

# Both edges of the -50 dBm lock range at the locked corners, at the ss and ff
# crossings of both temperatures and at ss, 1.62 V, 70 C with low passives, outside
# CI, with the small-signal tone at M15's gate from front_rf. ff_cold holds lock
# 55 MHz out, so the cold ff sweeps start 20 MHz out; ss_hot, ff_hot_low and
# ss_hot_low_x lose lock under 20 MHz out, so the others start 10 MHz out.
EDGE_SLOW := tt,ss_hot,ss_cold,ss_hot_high,ss_cold_high,ff_hot_low,ss_hot_low_x
EDGE_FAST := ff_cold,ff_cold_low
lock-edges: venv netlists layout
	signoff sim bench/block/chain.toml lock_edges --corner $(EDGE_SLOW) --at direction=-1,1 \
	  --at start_mhz=10 -j 8 --out build/lock_edges | tee build/lock_edges.txt
	signoff sim bench/block/chain.toml lock_edges --corner $(EDGE_FAST) --at direction=-1,1 \
	  --at start_mhz=20 -j 6 --out build/lock_edges_fast | tee -a build/lock_edges.txt
	signoff sim bench/block/front.toml front_rf --corner $(EDGE_SLOW),$(EDGE_FAST) --at pin_dbm=-50 \
	  -j 8 --out build/lock_edges_gate | tee -a build/lock_edges.txt
	$(PYTHON) -m lirlock.edges build/lock_edges.txt | tee build/lock_edges_summary.txt

# Datasheet curves from the front sweep, whole sign-off runs of signoff/lirlock.toml
# (RUN, its folder) and signoff/gfsk.toml (GFSK), and the lock-edge printout where
# make lock-edges has left one, outside CI
RUN  ?= build/signoff/lirlock
GFSK ?= build/signoff/gfsk
plots: venv netlists layout
	signoff sim bench/block/front.toml front_sweep --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/front_sweep
	$(PYTHON) doc/plots/plots.py --run $(RUN) --gfsk $(GFSK) --front build/front_sweep \
	  $(if $(wildcard build/lock_edges.txt),--edges build/lock_edges.txt)
	$${PYTHON_EXE:-python3} doc/plots/layout_png.py

clean:
	rm -rf build
