# Ibastil build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_gen decap emi_core stage1_load stage2 conv_pair
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
# Leaves drawn by layout/CELL.tcl
DRAWN := bias_gen decap emi_core stage1_load stage2
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MACRO := build/layout/ibastil.gds
EMI := emi_800mhz emi_100mhz emi_3mhz
EMI_LOGS := $(EMI:%=build/emi/%.log)
# The design that the datasheet shows: the last commit of its sources, and whether they have changed since
DESIGN_COMMIT := $(shell git log -1 --format=%h -- cells layout spice 2>/dev/null)
DESIGN_DIRTY := $(shell git status --porcelain -- cells layout spice 2>/dev/null)
DESIGN := $(if $(DESIGN_COMMIT),the design of commit $(DESIGN_COMMIT)$(if $(DESIGN_DIRTY), with uncommitted changes),a design with no git history)

.PHONY: all netlist layout product emi FORCE check test rules signoff crossings emi-mismatch cw-sensitivity noise-budget layout-png clean

all: emi

netlist: $(NETLISTS)

# Netlist a leaf. xschem can exit 0 with a cut-off netlist, so demand the last line.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@tail -n 1 $@ | grep -qx '.end' || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# Draw every drawn leaf, each in a folder of its own, because Magic names the kit's
# device cells at random and writes them beside the cell. Magic exits 0 after a script
# error, so demand a fresh GDS.
layout: $(LAYOUTS) $(MACRO)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../../layout/$*.tcl < /dev/null > ../$*.log 2>&1 || { cat ../$*.log; exit 1; }
	@grep -E ' = |row:|array:|centroid' build/layout/$*.log || true
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*.log; echo "layout: no GDS for $*"; exit 1; }
	cp build/layout/$*/$*.gds $@

# The macro reads every leaf's GDS and log
$(MACRO): $(LAYOUTS)

# Write the product netlist, the macro's extraction with CW on TAIL. The core's and the
# tail source's own extractions give TAIL's wiring between them.
product: build/product/ibastil.spice

build/product/ibastil.spice: $(MACRO) $(NETLISTS) spice/ibastil.spice spice/product.py signoff/ibastil_macro.toml
	@rm -f $@
	signoff extract signoff/ibastil_macro.toml ibastil -D product=
	signoff extract signoff/emi_core.toml emi_core
	signoff extract signoff/stage1_load.toml stage1_load
	python3 -m spice.product

# Tabulate the three EMI benches at typical. make -j3 emi runs them side by side, and
# the longest is listed first.
emi: $(EMI_LOGS)
	@python3 -m benches.emi_table $(EMI_LOGS)

# Run one EMI bench at typical. signoff sim gives each bench a folder of its own
# (build/signoff/ibastil.sim.BENCH), so the runs share no files.
build/emi/%.log: product FORCE
	@mkdir -p build/emi
	@echo "running $* at tt"
	@signoff sim signoff/ibastil.toml $* --corner tt > $@.part 2>&1 || { echo "$* failed:"; cat $@.part; exit 1; }
	@mv $@.part $@

FORCE:

check: netlist layout product test rules signoff

# Measure LU.b and the wide-metal spaces on every drawn leaf and on the macro
rules: layout
	@for cell in $(DRAWN) ibastil; do \
	  python3 layout/rule_check.py build/layout/$$cell.gds $$cell || exit 1; \
	done

test: product
	python3 -m pytest -q tests

signoff: netlist layout product
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Runs outside CI, recorded in the Crossings document
crossings: product
	python3 crossings/run.py crossings

emi-mismatch: product
	python3 crossings/run.py mismatch

cw-sensitivity: product
	python3 crossings/run.py cw

emi-sweep: product
	python3 crossings/sweep.py

# Device names are lost in an extracted core, so the budget reads the schematic
noise-budget: netlist
	signoff sim crossings/crossings.toml noise_budget --corner ss_hot --schematic
	@cat build/signoff/crossings.sim.noise_budget/spec/noise_budget/ss_hot/post.log

# Render the macro, the drawn core and the other leaves side by side, for the docs
layout-png: layout
	python3 layout/render.py $(PDK_ROOT) doc/ibastil_layout.png $(MACRO)
	python3 layout/render.py $(PDK_ROOT) doc/emi_core_layout.png build/layout/emi_core.gds
	python3 layout/render.py $(PDK_ROOT) doc/leaves_layout.png $(filter-out build/layout/emi_core.gds,$(LAYOUTS))

clean:
	rm -rf build

# Datasheet

.PHONY: datasheet datasheet-curves datasheet-table

# Make the curves and the table, and time both
datasheet:
	@start=$$(date +%s); \
	$(MAKE) datasheet-curves datasheet-table || exit 1; \
	echo "datasheet made in $$(( $$(date +%s) - start )) s"

# Simulate the curves, the model and the transistors, into doc/
datasheet-curves: product
	python3 -m datasheet.curves --design '$(DESIGN)'

# Tabulate the rows of the last whole sign-off run, which make check leaves
datasheet-table:
	python3 datasheet/table.py build/signoff/ibastil/spec/values.csv --design '$(DESIGN)'
