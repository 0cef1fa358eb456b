# ecpll: netlists, benches, tests and sign-off

PYTHON ?= python3
XSCHEM ?= xschem
CELLS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(CELLS))

.PHONY: all netlists demo test unit signoff loop-full clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the target is checked
build/netlist/%.spice: cells/%.sch xschemrc $(wildcard cells/asap7/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

clean:
	rm -rf build
