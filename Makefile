# mdac4: build netlists and layouts from source, then test and sign off

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := latch ota bias
LAID_OUT := latch ota bias

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(LAID_OUT:%=build/gds/%.gds)
MERGED   := $(LAID_OUT:%=build/pex/%.spice)

.PHONY: all netlists layouts pex rings tables sizes test check signoff after figures clean

all: netlists layouts pex tables build/sizer/predictions.tsv

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# xschem exits 1 without a netlist when runs start together, so they are kept serial
.NOTPARALLEL: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $< > build/netlist/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

build/gds/%.gds: layout/%.tcl build/netlist/%.spice layout/common.tcl layout/spice_lines.tcl
	@mkdir -p $(@D) build/layout/$*
	cd build/layout/$* && NETLIST=$(abspath build/netlist/$*.spice) GDS=$(abspath $@) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*" >&2; exit 1; }

# merged extraction of every laid-out cell, the netlist that sign-off simulates (doc/extraction.rst)
pex: $(MERGED)

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice layout/extract.tcl layout/pex.tcl layout/spice_lines.tcl
	@mkdir -p build/pex/$*
	cd build/pex/$* && CELL=$* GDS=$(abspath $<) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/extract.tcl) < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log >&2; exit 1; }
	tclsh layout/pex.tcl $* build/pex/$* build/netlist/$*.spice $@

# guard rings of every laid-out cell, see doc/layout_check.rst
rings: layouts
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE, a Python with the klayout module, is not set" >&2; exit 1; }
	@for cell in $(LAID_OUT); do $(PYTHON_EXE) checks/guard_rings.py build/gds/$$cell.gds $$cell || exit 1; done

# device tables at every corner of the limits file and at the crossings, see doc/sizer_tables.rst
tables: build/tables/stamp

build/tables/stamp: sizer/bin/sizer sizer/sizer.tcl sizer/toml.tcl sizer/tables.tcl sizer/spice.tcl \
		sizer/stage.tcl sizer/stages/mdac4.tcl sizer/stages/mdac4_common.tcl signoff/mdac4.limits.toml \
		sizer/crossings.toml
	@tclsh sizer/bin/sizer tables
	@touch $@

# the drawn unit's sizes and predictions, see doc/sizer.rst
SIZER := sizer/bin/sizer $(wildcard sizer/*.tcl) $(wildcard sizer/stages/*.tcl) $(wildcard xschem/*.roles)
# sizer size exits 3 when no unit keeps every check and it has written the
# best one (doc/sizer.rst, When no unit passes); the build says so and goes on
build/sizer/predictions.tsv build/sizer/ota.sizes &: build/tables/stamp $(SIZER)
	@mkdir -p build/sizer
	@status=0; tclsh sizer/bin/sizer size -out build/sizer > build/sizer/size.txt || status=$$?; \
	if [ $$status -eq 3 ]; then \
		echo "sizer size: no unit keeps every check; the best is written, its misses are in build/sizer/size.txt" >&2; \
	elif [ $$status -ne 0 ]; then \
		exit $$status; \
	fi

# writes the sizes into the committed schematics, which CI does not remake
sizes: build/sizer/ota.sizes
	tclsh sizer/bin/sizer write xschem/ota.sch build/sizer/ota.sizes

test: netlists layouts pex tables build/sizer/predictions.tsv
	tclsh tests/all.tcl

check: all test signoff after

signoff:
	signoff run signoff/mdac4.toml

# tests that read what signoff run left, see tests/after
after:
	tclsh tests/all.tcl -after

# figures for doc/, committed and not remade by CI
figures: doc/figures/tau_vs_n.png doc/figures/ota_layout.png

doc/figures/ota_layout.png: doc/figures/layout.py build/gds/ota.gds
	$(PYTHON_EXE) doc/figures/layout.py build/gds/ota.gds $@ 900

doc/figures/tau_vs_n.png: doc/figures/tau_vs_n.gp tests/cases/synthetic_stage.tcl tests/cases/synthetic_corners.toml $(wildcard sizer/*.tcl)
	@mkdir -p build/figures
	tclsh sizer/bin/sizer sweep tests/cases/synthetic_stage.tcl > build/figures/tau_vs_n.dat
	gnuplot -e "data='build/figures/tau_vs_n.dat'; output='$@'; nstar=$$(awk '/^# N\*/ {print $$3}' build/figures/tau_vs_n.dat); drawn=$$(awk '/^# N\*/ {print $$7}' build/figures/tau_vs_n.dat)" $<

clean:
	rm -rf build
