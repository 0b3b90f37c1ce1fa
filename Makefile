# Ibastil build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_gen emi_core stage1_load stage2 conv_pair
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
EMI := emi_3mhz emi_100mhz emi_800mhz

.PHONY: all netlist emi check test signoff clean

all: emi

netlist: $(NETLISTS)

# Netlist a leaf. xschem can exit 0 with a cut-off netlist, so demand the last line.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@tail -n 1 $@ | grep -qx '.end' || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# Run the three EMI benches at typical and tabulate their offsets
emi: netlist
	@mkdir -p build/emi
	@for bench in $(EMI); do \
	  echo "running $$bench at tt"; \
	  signoff sim signoff/ibastil.toml $$bench --corner tt > build/emi/$$bench.log 2>&1 || { cat build/emi/$$bench.log; exit 1; }; \
	done
	@python3 benches/emi_table.py $(EMI:%=build/emi/%.log)

check: netlist test signoff

test:
	python3 -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
