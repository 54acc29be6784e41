# ============================================================================
# Makefile    build, tests and sign-off of kondor-buffer
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/kondor_buffer.toml
VVP     := build/rtl/kb_bench_top.vvp
RTL     := rtl/kb_cal_fsm.sv
BENCHTOP:= tb/kb_bench_top.sv

.PHONY: all rtl netlists netlists-check test macro-tt signoff clean

all: rtl netlists-check

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): $(RTL) $(BENCHTOP)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s kb_bench_top $(BENCHTOP) $(RTL)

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

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
