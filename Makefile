# Ibastil build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_gen emi_core stage1_load stage2 conv_pair
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
EMI := emi_3mhz emi_100mhz emi_800mhz

.PHONY: all netlist emi check test signoff crossings emi-mismatch cw-sensitivity noise-budget clean

all: emi

netlist: $(NETLISTS)

# Netlist a leaf. xschem can exit 0 with a cut-off netlist, so demand the last line.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@tail -n 1 $@ | grep -qx '.end' || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# Runs outside CI, recorded in doc/crossings.rst
crossings: netlist
	python3 crossings/run.py crossings

emi-mismatch: netlist
	python3 crossings/run.py mismatch

cw-sensitivity: netlist
	python3 crossings/run.py cw

# Device names are lost in an extracted core, so the budget reads the schematic
noise-budget: netlist
	signoff sim crossings/crossings.toml noise_budget --corner ss_hot --schematic
	@cat build/signoff/crossings.sim.noise_budget/spec/noise_budget/ss_hot/post.log

clean:
	rm -rf build
