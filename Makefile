# ============================================================================
# Makefile    build, tests and sign-off of kondor-buffer
# ============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG  := signoff/kondor_buffer.toml
VVP     := build/rtl/kb_bench_top.vvp
RTL     := rtl/kb_cal_fsm.sv
BENCHTOP:= tb/kb_bench_top.sv

.PHONY: all rtl layout layout-png netlists netlists-check test macro-tt drift-mc pulse-skew logic signoff clean

all: rtl netlists-check layout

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

macro-tt: all
	signoff sim $(CONFIG) macro --corner tt

# mismatch on top of drift, too long for CI
drift-mc: all
	signoff sim sweeps/drift_mc.toml drift_mc

# ramp capacitor and starving devices at opposite process corners
pulse-skew:
	$(PYTHON_EXE) benches/pulse_skew.py

# cocotb cases of the calibration logic on the macro model
logic:
	$(PYTHON) benches/logic_tests.py

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
