# sylgap build, tests and sign-off

CONFIG := signoff/sylgap.toml
TYPICAL := tt_27C_3v3
PLOT_RUN := build/plot

.PHONY: all cells check-cells test model-test trim signoff plot crossings trim-sweep datasheet-plots layout pex layout-plots mismatch-budget clean

all: cells

# generate the trim string and the npn array from their scripts
cells: cells/sylgap_rtrim.spice cells/sylgap_qr.spice

cells/sylgap_rtrim.spice: cells/sylgap_rtrim.tcl
	tclsh $< > $@

cells/sylgap_qr.spice: cells/sylgap_qr.tcl
	tclsh $< > $@

# fail when a generated netlist differs from its script's output
check-cells:
	mkdir -p build
	tclsh cells/sylgap_rtrim.tcl > build/sylgap_rtrim.spice
	cmp build/sylgap_rtrim.spice cells/sylgap_rtrim.spice
	tclsh cells/sylgap_qr.tcl > build/sylgap_qr.spice
	cmp build/sylgap_qr.spice cells/sylgap_qr.spice

# model testbench, then the tcltest suites of the scripts
test: model-test
	tclsh tests/all.tcl

# real-number model against its testbench in Icarus, into build/model
model-test:
	tclsh tests/model/run.tcl

# trim bench at typical, 3.3 V, no mismatch, after the drawn core and its extraction
trim: cells layout pex
	@echo "trim: trim bench at typical, 3.3 V, about two minutes"
	tclsh scripts/follow.tcl build/trim signoff sim $(CONFIG) trim --corner $(TYPICAL) --samples 0 --at vdd=3.3 --out build/trim

# whole sign-off, every bench at every corner
signoff: layout pex
	signoff run $(CONFIG)

# drawn cells of the core, into build/gds
LAYOUT_CELLS := sylgap_qr sylgap_ea_pair
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/rules.tcl layout/draw.tcl
	mkdir -p build/gds build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
		|| { tail -40 build/layout/$*.log; exit 1; }
	@test -f $@ || { tail -40 build/layout/$*.log; echo "layout: $@ not written"; exit 1; }

# netlists of the drawn cells for the benches: the sign-off extraction without inert
# dummies, for the cells whose extraction holds npn13G2 in cutoff
PEX_CELLS := sylgap_qr

pex: $(PEX_CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds cells/%.spice layout/pex.tcl layout/netlist.tcl
	signoff extract signoff/$*.toml $*
	tclsh layout/pex.tcl $*

# pictures of the drawn cells
layout-plots: layout
	for cell in $(LAYOUT_CELLS); do \
		klayout -zz -r layout/png.py -rd gds=build/gds/$$cell.gds -rd png=doc/plots/$$cell.png || exit 1; \
	done

# full trim sweeps on the model at the three corners, recorded in doc/trim_sweep.md
trim-sweep: cells layout pex
	tclsh scripts/trim_sweep.tcl doc/trim_sweep.md

# shortest benches at the crossing corners, outside CI
crossings: cells layout pex
	tclsh crossings/run.tcl 4

# TC spread by device group, eight seeds a group at typical, into build/budget
mismatch-budget: cells layout pex
	signoff sim $(CONFIG) trim --corner $(TYPICAL) --samples 2 --at vdd=3.3 -j 2 --out build/budget/source
	tclsh scripts/mismatch_budget.tcl build/budget/source/spec/trim/$(TYPICAL)_sample_1 1-8 2 build/budget/budget.txt

# Vref against temperature with and without the V-curve cell
plot: cells layout pex
	signoff sim $(CONFIG) vcurve --corner $(TYPICAL) --out $(PLOT_RUN)
	gnuplot -e "dir='$(PLOT_RUN)/spec/vcurve/$(TYPICAL)'" doc/plots/vref_vs_temperature.gp

# datasheet plots from fresh bench runs, three at once
datasheet-plots: cells layout pex
	tclsh scripts/datasheet_plots.tcl

clean:
	rm -rf build
