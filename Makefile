# ensdelayslope build, tests and sign-off
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
# the command benches run python3 from the environment
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CONFIG := signoff/ensdelayslope.toml

.PHONY: all rtl venv cosim-check test poles typ signoff sim cells stepcheck layout layout-png crossings crossing-runs clean

all: rtl

# LOGIC
# Icarus image that ngspice's d_cosim loads in the benches
rtl: build/rtl/cal_sar_cosim

build/rtl/cal_sar_cosim: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# D_COSIM CHECK
# ngspice must load an Icarus image through d_cosim and see it count.
build/rtl/cosim_divider: tests/cases/cosim_divider.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

cosim-check: build/rtl/cosim_divider
	cd tests/cases && ngspice -b cosim_divider.sp > ../../build/rtl/cosim_divider.log 2>&1
	grep -q '^count_at_50ns = 3' build/rtl/cosim_divider.log || { cat build/rtl/cosim_divider.log; echo "cosim-check: d_cosim did not count the clock" >&2; exit 1; }

# PYTHON ENVIRONMENT
# Built from requirements.txt on first use, so a fresh clone needs no set-up.
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS
test: rtl venv
	$(PYTHON) -m pytest -q tests

# POLE SET
poles: venv
	$(PYTHON) synth/poles.py --out synth/cells.csv

# WHOLE CIRCUIT AT TYP
typ: rtl venv layout
	$(RUN) $(SIGNOFF) sim $(CONFIG) top --corner typ --samples 0

# ONE BENCH AT ONE CORNER: make sim BENCH=filt CORNER=typ
BENCH ?= top
CORNER ?= typ
sim: rtl venv layout
	$(RUN) $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

cells: rtl venv layout
	$(RUN) $(SIGNOFF) sim $(CONFIG) cells --corner $(CORNER) --samples 0

# STEP CHECK
# The transient figures with the time step halved once, against a plain run (doc/bench_times.rst).
stepcheck: rtl venv layout
	$(RUN) $(SIGNOFF) sim $(CONFIG) env top --corner $(CORNER) --samples 0 --out build/signoff/stepcheck.full
	$(RUN) $(SIGNOFF) sim $(CONFIG) env top --corner $(CORNER) --samples 0 --at step_scale=0.5 --out build/signoff/stepcheck.half

# LAYOUT
# ap4 from its klayout.db script, with the kit's PCells
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/gds/ap4.gds

build/gds/ap4.gds: layout/ap4.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) AP4_GDS=$@ klayout -zz -r layout/ap4.py

layout-png: build/gds/ap4.gds
	$(PYTHON_EXE) layout/ap4_png.py build/gds/ap4.gds doc/ap4_layout.png

signoff: rtl venv layout
	$(RUN) $(SIGNOFF) run $(CONFIG)

# CROSSINGS
# Each block's shortest bench once at the crossed corners, outside CI (doc/crossings.rst).
# crossings/crossings.toml includes the signoff configuration and adds the corners.
CROSS_CONFIG := crossings/crossings.toml
CROSS_JOBS ?= 2
CROSS_BENCHES := cells cal idac_step unit cmp vref clkgen_seq idac_loop start gm_pos_ac vtl_loop
CROSS_CORNERS := typ ss_cold ff_hot_low ss_bcs ff_wcs sf fs
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).log))

crossings: rtl venv layout
	rm -rf build/crossings
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	echo $(CROSS_JOBS) > build/crossings/jobs
	$(MAKE) -j$(CROSS_JOBS) crossing-runs
	$(PYTHON) crossings/tables.py build/crossings doc/crossings.rst

crossing-runs: $(CROSS_RUNS)

# A run that misses or fails keeps its exit status in the log and does not stop the others.
build/crossings/%.log:
	start=$$(date +%s); \
	$(RUN) $(SIGNOFF) sim $(CROSS_CONFIG) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --samples 0 --out build/crossings/$* > $@.part 2>&1; \
	echo "exit = $$?" >> $@.part; \
	echo "seconds = $$(( $$(date +%s) - start ))" >> $@.part
	mv $@.part $@

clean:
	rm -rf build
