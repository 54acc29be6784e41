# ============================================================================
# Makefile    build, tests and sign-off of kondor-buffer
# ============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG  := signoff/kondor_buffer.toml
VVP     := build/rtl/kb_bench_top.vvp
RTL     := rtl/kb_cal_fsm.sv
BENCHTOP:= tb/kb_bench_top.sv

.PHONY: all deps rtl layout layout-png netlists netlists-check test macro-tt macro-reordered drift-mc pulse-skew logic speed signoff clean

all: deps rtl netlists-check layout

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# A fresh machine has neither pytest nor cocotb, and PYTHON_EXE may lack the
# klayout module, so each is installed from PyPI where it is missing.

deps:
	@$(PYTHON) -c 'import numpy, pytest, cocotb' 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest cocotb
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || \
	    $(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check klayout

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): $(RTL) $(BENCHTOP)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s kb_bench_top $(BENCHTOP) $(RTL)

layout:
	$(PYTHON_EXE) layout/kb_column.py

layout-png:
	$(PYTHON_EXE) layout/kb_column.py --png

netlists:
	$(PYTHON) tools/netlists.py

netlists-check:
	$(PYTHON) tools/netlists.py --check

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

# The macro rows of the typical corner run at 1.2, 0.9 and 1.32 V, side by
# side, about 40 CPU-minutes each. The checker prints a progress line every
# ten cycles, and the last one is shown every 30 s.
macro-tt: all
	@echo "macro bench at tt, 27 C, at 1.2, 0.9 and 1.32 V side by side: power-up, calibration, march and sweep,"
	@echo "at most 140 cycles, about 40 CPU-minutes a run and 45 minutes in all; logs in build/macro-tt"
	@signoff sim $(CONFIG) macro --corner tt --out build/macro-tt > build/macro-tt.log 2>&1 & run=$$!; \
	    shown=; while kill -0 $$run 2>/dev/null; do sleep 30; \
	        last=$$(grep -h '^progress' build/macro-tt/spec/macro/*/run.log 2>/dev/null | tail -n 1); \
	        [ -n "$$last" ] && [ "$$last" != "$$shown" ] && echo "$$(date +%H:%M) $$last" && shown=$$last; \
	    done; wait $$run; status=$$?; cat build/macro-tt.log; exit $$status

# every macro condition again with the march words in another order, too
# long for CI
macro-reordered: all
	signoff sim $(CONFIG) macro --at word_order=10 --out build/macro_reordered

# mismatch on top of drift, too long for CI
drift-mc: all
	signoff sim sweeps/drift_mc.toml drift_mc

# ramp capacitor and starving devices at opposite process corners
pulse-skew:
	$(PYTHON_EXE) benches/pulse_skew.py

# cocotb cases of the calibration logic on the macro model
logic:
	$(PYTHON) benches/logic_tests.py

# time of one device evaluation on this machine
speed:
	$(PYTHON) tools/psp_speed.py

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
