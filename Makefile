# ============================================================================
# Makefile   netlists, typical run and the sign-off suite
# ============================================================================

CELLS   := lna balun shm ring_div div_balun bias_dac
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
NETLIST := $(CELLS:%=build/%.spice)
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists typical test clean

all: typical

netlists: $(NETLIST)

# xschem exits 0 on some failures, so the netlist's subcircuit line is checked
build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

typical: netlists
	signoff sim signoff/lirlock.toml chain --corner tt

# Every configuration in signoff/ is run whole, then the open items are listed
test: netlists
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
