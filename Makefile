# ecpll: netlists, benches, tests and sign-off

XSCHEM ?= xschem
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CELLS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(CELLS))

.PHONY: all setup netlists demo test unit rtl signoff loop-full duty-ref plots clean

all: netlists

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the target is checked
build/netlist/%.spice: cells/%.sch xschemrc $(wildcard cells/asap7/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# main job: the closed loop at the typical corner
demo: setup netlists
	ECPLL_CORNER=tt $(PY) benches/loop/loop.py

unit: setup
	$(PY) -m pytest -q tests

# logic bench around the real-number models, and the reset test
rtl: setup
	$(PY) benches/rtl/rtl.py

# Sign-off starts as many bench-corners as its -j; each bench runs its own pool and nice
# level. With 8 the ff loop bench, the longest chain and the ninth in the rows' order, waited
# 26 minutes for a model bench to end in the clean-clone run of af509eb; with 9 it starts with
# the ring, model and other loop benches.
test: netlists unit
	signoff run -j 9 signoff/ecpll.toml

# whole transistor loop settling at tt, outside CI
loop-full: setup netlists
	ECPLL_CORNER=tt $(PY) benches/loop/loop_full.py

# chopped duty trim at the REF rate on transistors, seed 4501 at tt, outside CI
duty-ref: setup netlists
	ECPLL_CORNER=tt $(PY) benches/duty/duty_ref.py

plots: setup netlists
	for corner in tt ss ff; do $(PY) doc/plots/tuning.py $$corner || exit 1; done
	$(PY) doc/plots/make_plots.py
	$(PY) doc/plots/make_model_plots.py

clean:
	rm -rf build
