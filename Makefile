# ecpll: netlists, benches, tests and sign-off

XSCHEM ?= xschem
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CELLS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(CELLS))

.PHONY: all setup netlists demo test unit rtl sw-test flow signoff loop-full duty-ref plots clean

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

# main job: the closed loop at the typical corner, its figures, a plain summary and the lock plot.
# The bench's figures are kept in a file before they are shown, so that its exit status stops make.
demo: setup netlists
	@mkdir -p build/demo
	@ECPLL_CORNER=tt $(PY) benches/loop/loop.py > build/demo/loop_tt.txt; status=$$?; \
		cat build/demo/loop_tt.txt; exit $$status
	@$(PY) benches/loop/demo.py build/demo/loop_tt.txt build/runs/loop-tt build/demo/lock_tt.png

unit: setup
	$(PY) -m pytest -q tests

# logic bench around the real-number models, and the reset test
rtl: setup
	$(PY) benches/rtl/rtl.py

# bring-up driver against the logic and the real-number models under Verilator
SW_RUN := build/sw-test
SW_CFLAGS := -std=c11 -Wall -Wextra -Werror -pedantic -O2
SW_MODELS := rnm/ecpll_corners.sv rnm/ecpll_ring_rnm.sv rnm/ecpll_pump_filter_rnm.sv \
	rnm/ecpll_pfd_rnm.sv rnm/ecpll_divider_rnm.sv rnm/ecpll_vwin_rnm.sv rnm/ecpll_duty_rnm.sv
# -fno-localize: Verilator 5.032 made the ring model's bench settings locals of the functions that
# write them, so the harness's settings were lost.
SW_VERILATOR := --cc --exe --build --timing --timescale 1ns/1fs \
	-Wno-TIMESCALEMOD -Wno-WIDTHEXPAND -Wno-ZERODLY -fno-localize --build-jobs 1 --verilate-jobs 1 --top-module ecpll_sw_top

sw-test:
	rm -rf $(SW_RUN)
	mkdir -p $(SW_RUN)
	gcc $(SW_CFLAGS) -Isw -c sw/ecpll.c -o $(SW_RUN)/ecpll.o
	verilator $(SW_VERILATOR) --Mdir $(SW_RUN)/obj -o ecpll_sw_test \
		-CFLAGS "-I$(abspath sw)" $(SW_MODELS) $(wildcard rtl/*.sv) sw/test/ecpll_sw_top.sv \
		$(abspath sw/test/ecpll_sw_test.cpp) $(abspath $(SW_RUN)/ecpll.o) >$(SW_RUN)/build.log 2>&1 \
		|| { tail -20 $(SW_RUN)/build.log; exit 1; }
	$(SW_RUN)/obj/ecpll_sw_test >$(SW_RUN)/test.log 2>&1; status=$$?; cat $(SW_RUN)/test.log; exit $$status

# stock OpenROAD flow on the logic, then the routed logic timed at each corner alone
flow:
	sh flow/run.sh

# Sign-off starts as many bench-corners as its -j; each bench runs its own pool and nice
# level. With 8 the ff loop bench, the longest chain and the ninth in the rows' order, waited
# 26 minutes for a model bench to end in the clean-clone run of af509eb; with 9 it starts with
# the ring, model and other loop benches. A miss of the driver test fails the target only
# after sign-off has run.
test: netlists unit
	status=0; $(MAKE) sw-test || status=1; signoff run -j 9 signoff/ecpll.toml || status=1; exit $$status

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
