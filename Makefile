PYTHON ?= python3
CORNER ?= tt
TARGET ?= 20n
CONFIG := signoff/humbias.toml

CELLS := humbias_core humbias_mirror humbias_outbank humbias_array humbias_startup
BENCHES := lo hi line swing startup supply function drift
NETLISTS := $(CELLS:%=build/xschem/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist kit size bench mc test clean

all: netlist

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/xschem/humbias_array.spice: xschem/humbias_core.sch xschem/humbias_mirror.sch xschem/humbias_outbank.sch

# SIZING
kit:
	$(PYTHON) -m humbias.kit --corner tt --out design/kit_tt.toml

size:
	$(PYTHON) -m humbias.size --target $(TARGET) --out design/humbias_units.toml

# BENCHES
bench: netlist
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

mc: netlist
	signoff sim $(CONFIG) lo --corner tt --samples 30
	signoff sim $(CONFIG) hi --corner tt --samples 30

# TESTS
test: netlist
	$(MAKE) size
	@git diff --quiet -- design || { echo "design/ differs from what make size writes"; git diff --stat -- design; exit 1; }
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
