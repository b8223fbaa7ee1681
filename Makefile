PYTHON ?= python3
CORNER ?= tt
TARGET ?= 20n
CONFIG := signoff/humbias.toml

CELLS := humbias_core humbias_mirror humbias_outbank humbias_array humbias_startup humbias_tcomp humbias
LAYOUT_CELLS := humbias_array humbias_startup humbias_tcomp
BENCHES := lo hi line swing startup supply function drift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MACRO_NETLIST := build/macro/humbias.spice
PACKAGES := build/requirements.stamp

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist kit size bench mc diag crossings test clean

# A failed step leaves no target behind that a later make would take as up to date.
.DELETE_ON_ERROR:

all: netlist layout build/model/humbias.osdi

# PYTHON PACKAGES
build/%.stamp: %.txt
	$(PYTHON) -m pip install --quiet -r $<
	@mkdir -p build
	@touch $@

# NETLISTS
netlist: $(NETLISTS) $(MACRO_NETLIST)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/xschem/humbias_array.spice: xschem/humbias_core.sch xschem/humbias_mirror.sch xschem/humbias_outbank.sch
build/xschem/humbias.spice: xschem/humbias_array.sch xschem/humbias_startup.sch xschem/humbias_tcomp.sch xschem/humbias_core.sch xschem/humbias_mirror.sch xschem/humbias_outbank.sch

# The macro's schematic for LVS: xschem's top level, whose .subckt and .ends it comments out, with
# the control as the flow's gate netlist.
$(MACRO_NETLIST): build/xschem/humbias.spice spice/humbias_ctrl.spice
	@mkdir -p $(dir $@)
	{ echo "* humbias macro, written by make from build/xschem/humbias.spice and spice/humbias_ctrl.spice"; \
	  sed -e 's/^\*\*\.subckt humbias /.subckt humbias /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $<; \
	  cat spice/humbias_ctrl.spice; \
	  echo ".end"; } > $@
	@test "$$(grep -c '^\.subckt humbias ' $@)" = 1 && test "$$(grep -c '^\.ends' $@)" = "$$(grep -c '^\.subckt' $@)" \
	  || { echo "$@ has no whole humbias subcircuit"; exit 1; }

# LAYOUT
# Each drawn cell has its script layout/CELL.tcl and its configuration signoff/CELL.toml.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: gds layout layout-png

gds: $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUT_CELLS:%=build/extracted/%.spice) build/extracted/humbias.spice

# Magic exits 0 even when the script stops on an error, so the GDS itself is checked.
build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "Magic wrote no $@"; exit 1; }
	@grep '^$*:' build/layout/$*.log || true

# signoff extract matches the layout with netgen, and exits 1 without a netlist on a mismatch.
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* --out build/extract/$*

# MACRO
# layout/humbias.tcl places the drawn cells and the flow's control, and writes the macro's GDS and LEF.
FLOW_GDS := build/flow/work/results/sky130hd/humbias_ctrl/base/6_final.gds

$(FLOW_GDS): rtl/humbias_ctrl.sv $(wildcard flow/*)
	$(MAKE) flow

build/layout/humbias.gds build/layout/humbias.lef &: layout/humbias.tcl layout/geometry.tcl $(LAYOUT_CELLS:%=build/layout/%.gds) $(FLOW_GDS)
	@mkdir -p build/layout
	@rm -f build/layout/humbias.gds build/layout/humbias.lef
	$(MAGIC) $< > build/layout/humbias.log 2>&1 || { tail -20 build/layout/humbias.log; exit 1; }
	@test -s build/layout/humbias.gds -a -s build/layout/humbias.lef || { tail -20 build/layout/humbias.log; echo "Magic wrote no macro GDS or LEF"; exit 1; }
	@grep '^humbias:' build/layout/humbias.log

# The macro is matched against the top level with the control's gate netlist.
build/extracted/humbias.spice: build/layout/humbias.gds $(MACRO_NETLIST) signoff/humbias_macro.toml
	signoff extract signoff/humbias_macro.toml humbias --out build/extract/humbias

layout-png: gds build/layout/humbias.gds
	$(foreach cell,$(LAYOUT_CELLS) humbias,$(PYTHON_EXE) layout/humbias_array_png.py build/layout/$(cell).gds doc/$(cell).png;)

# SIZING
kit: $(PACKAGES)
	$(PYTHON) -m humbias.kit --corner tt --out design/kit_tt.toml

size: $(PACKAGES)
	$(PYTHON) -m humbias.size --target $(TARGET) --out design/humbias_units.toml

# BENCHES
# One call runs the benches side by side on the cores. JOBS=N limits them to N cores.
bench: $(PACKAGES) netlist layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 $(if $(JOBS),-j $(JOBS)) --out build/bench

mc: netlist layout
	signoff sim $(CONFIG) lo --corner tt --samples 30
	signoff sim $(CONFIG) hi --corner tt --samples 30

# RECORDS
# Neither runs in CI. Their tables in doc/ are committed with the script that writes them.
diag: netlist layout
	$(PYTHON) benches/records.py diag --out doc/diagnostics.md

crossings: netlist layout
	$(PYTHON) benches/records.py crossings --out doc/crossings.md

# Not run in CI either: 33 whole-circuit runs, about 20 minutes on 3 cores (JOBS=n to change).
.PHONY: tcomp-candidates

tcomp-candidates: $(PACKAGES) netlist layout
	$(PYTHON) -m humbias.tcomp_candidates --out doc/tcomp_candidates.md $(if $(JOBS),-j $(JOBS))

# Not run in CI either: the crossings, the total inaccuracy of both modes and hi_spread with TCOMP = 1,
# about 45 minutes on 4 cores.
.PHONY: tcomp-records

tcomp-records: $(PACKAGES) build/requirements-plots.stamp netlist layout
	$(PYTHON) benches/records.py crossings-tcomp --out doc/crossings_tcomp.md
	$(PYTHON) -m humbias.accuracy --out doc/accuracy.md --plot doc/plot_drift.png -j 4

# Not run in CI either: the startup bench at sf_hot, fs_cold and the crossing at ss, 70 C, with the gate
# area of each candidate point of the sizing tool's multipliers hung on the landed netlist, and the
# start-up's variants against it (doc/startup_record.md), about 40 minutes on 8 cores.
.PHONY: startup-record

startup-record: $(PACKAGES) netlist $(LAYOUT_CELLS:%=build/extracted/%.spice)
	$(PYTHON) -m humbias.startup_record --out doc/startup_record.md $(if $(JOBS),-j $(JOBS))

# PLOTS
# Not run in CI. Takes about 40 minutes on 2 cores, most of it the 30 samples.
.PHONY: plots

plots: $(PACKAGES) build/requirements-plots.stamp netlist layout
	$(PYTHON) benches/plots.py --out doc

# CONTROL LOGIC
.PHONY: logic flow ctrl-netlist

logic:
	tests/logic/run.sh build/logic

flow:
	$(PYTHON) flow/run.py build/flow

ctrl-netlist: flow
	$(PYTHON) -m humbias.ctrl_netlist build/flow/work/results/sky130hd/humbias_ctrl/base/6_final.v --out spice/humbias_ctrl.spice

# VERILOG-A MODEL
.PHONY: model spread

build/model/humbias.osdi: model/humbias.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@ || { echo "OpenVAF wrote no $@"; exit 1; }

model: $(PACKAGES) netlist layout build/model/humbias.osdi
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model/run

# Runs the 30-sample lo bench, whose rows cover both TCOMP modes, and the hi bench too. Not part of CI.
spread: $(PACKAGES) netlist layout build/model/humbias.osdi
	$(PYTHON) -m humbias.spread --out doc/spread.md

# TESTS
# The plot test needs matplotlib, so the tests install requirements-plots.txt too.
test: $(PACKAGES) build/requirements-plots.stamp netlist layout build/model/humbias.osdi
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
