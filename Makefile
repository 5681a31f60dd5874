PYTHON ?= python3
YOSYS ?= yosys

SEQ_PORTS = clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 sleep rst_n done dwl pgood cgood \
	dout0 dout1 dout2 dout3 q0 q1 q2 q3 ready ra0 ra1 ra2 ra3 wlreq wr \
	rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 dr0 dr1 dr2 dr3 wden rd vddc vddl vss

KLAYOUT ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all seq cosim layout rules plot crossings generated floorplan logic test clean

all: seq cosim layout

seq: build/linebank_seq.spice

# the sequencer's RTL for the pattern bench's co-simulation
cosim: build/seq_cosim.vvp

build/seq_cosim.vvp: benches/seq_cosim.sv rtl/linebank_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/seq_cosim.sv rtl/linebank_seq.sv

# the drawn column and the bit cell alone; one run writes both
layout: build/gds/column.gds

build/gds/column.gds build/gds/bitcell.gds &: scripts/draw_column.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r scripts/draw_column.py

# LU.b and the wide-metal spacing rules on the drawn column, by the project's own script; fails on a violation
rules: build/gds/column.gds
	$(PYTHON) scripts/rule_check.py build/gds/column.gds --top column --require Metal2,Metal3 --strict

# doc/column.png, committed
plot: build/gds/column.gds scripts/plot_column.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r scripts/plot_column.py

# every block bench at the crossings of the specification's ranges, written to doc/crossings.rst
crossings: all
	$(PYTHON) scripts/crossings.py

# committed netlists and bench includes, written again from their scripts; tests/test_generated.py
# fails where the committed ones differ
generated:
	$(PYTHON) scripts/gen_array.py cells
	$(PYTHON) scripts/floorplan.py
	$(PYTHON) scripts/gen_benches.py benches

# abc hangs where TERM is unset or dumb and where TMPDIR is a long path
build/linebank_seq.json: rtl/linebank_seq.sv scripts/synth_seq.tcl
	mkdir -p build
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/synth_seq.log -c scripts/synth_seq.tcl

build/linebank_seq.spice: build/linebank_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py --ports "$(SEQ_PORTS)" --domain linebank_seq_core=vddc -o $@ $<

logic:
	sh scripts/logic_bench.sh

# flow/ is also a folder, so the target must be phony to run at all
.PHONY: flow
flow:
	sh scripts/flow_bench.sh

# the tests' own Python, so that a fresh machine needs no pytest of its own
VENV = build/venv

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q pytest

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build

# the datasheet's results, doc/datasheet_results.rst, from a sign-off run named by DATASHEET_RUN
# (for example DATASHEET_RUN="CI run of commit abc1234"), with the curves of datasheet-runs where
# those runs have finished
DATASHEET_VALUES ?= build/signoff/linebank/spec/values.csv build/signoff/column/spec/values.csv
DATASHEET_CURVES = build/datasheet
DATASHEET_JOBS ?= 1
SIGNOFF ?= signoff

.PHONY: datasheet datasheet-runs

$(VENV)/matplotlib.stamp:
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q matplotlib
	touch $@

# doc/floorplan.png, committed, with the generated files of the floorplan
floorplan: $(VENV)/matplotlib.stamp
	$(VENV)/bin/python scripts/floorplan.py --plot

datasheet: $(VENV)/matplotlib.stamp
	@test -n "$(DATASHEET_RUN)" || { echo "datasheet: name the run in DATASHEET_RUN" >&2; exit 2; }
	$(VENV)/bin/python scripts/datasheet.py $(DATASHEET_VALUES) --run "$(DATASHEET_RUN)" \
		$(if $(wildcard $(DATASHEET_CURVES)/label),--curves $(DATASHEET_CURVES))

# simulations behind the datasheet's curves, at tt, outside CI; a sweep point outside a row's
# conditions misses that row, so sim's verdict is ignored and the plot script checks each value;
# the label is written last, so that an unfinished set is not plotted
datasheet-runs: all
	mkdir -p $(DATASHEET_CURVES)
	rm -f $(DATASHEET_CURVES)/label
	-$(SIGNOFF) sim signoff/linebank.toml read -j $(DATASHEET_JOBS) --out $(DATASHEET_CURVES)/read_fast \
		--corner tt --at mode=0 --at vdd=1.08,1.14,1.2,1.26,1.32 --at vdd_low=0.8 --at temp=25
	-$(SIGNOFF) sim signoff/linebank.toml read -j $(DATASHEET_JOBS) --out $(DATASHEET_CURVES)/read_low \
		--corner tt --at mode=1 --at vdd=1.2 --at vdd_low=0.68,0.72,0.76,0.8,0.84,0.88 --at temp=25
	-$(SIGNOFF) sim signoff/linebank.toml sleep -j $(DATASHEET_JOBS) --out $(DATASHEET_CURVES)/sleep \
		--corner tt --at mode=1 --at vdd_low=0.8 --at temp=-20,0,25,55,85
	-$(SIGNOFF) sim signoff/linebank.toml snm -j $(DATASHEET_JOBS) --out $(DATASHEET_CURVES)/snm \
		--corner tt --at vdd=0.72 --at temp=25
	echo "\`\`make datasheet-runs\`\` of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with local changes')" \
		> $(DATASHEET_CURVES)/label
