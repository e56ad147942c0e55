# Moori receiver slice

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all venv tables sizes channel interpolator bulk-delay lane check test signoff clean

all: tables channel sizes

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	$(PY) -m moori.devices --corner $(CORNER) --out build/tables

sizes: tables
	$(PY) -m moori.sizing --tables build/tables

channel: venv
	$(PY) -m moori.channel --out build/channel --plot build/channel/channel_loss.png

# both interpolators through all 64 codes at one corner, outside signoff; the lane runs the
# same phase table and prints the same figures
interpolator: venv
	$(PY) benches/interpolator.py --corner $(CORNER) --folder build/interpolator/$(CORNER)

# pulse responses with and without the channel's bulk delay at every corner; the taps go to
# tests/cases/bulk_delay/
bulk-delay: venv
	$(PY) benches/bulk_delay.py --folder build/bulk_delay

# the lane at one corner; its eye plot goes to doc/
lane: venv
	$(PY) benches/lane.py --corner $(CORNER) --folder build/lane/$(CORNER) --plot doc/lane_eye_$(CORNER).png

test: venv tables channel
	$(PY) -m pytest -q tests

signoff: venv
	signoff run signoff/moori.toml

# The tests and the lint run beside the sign-off run, one line of output at a time
check:
	$(MAKE) --no-print-directory -j3 -Oline test lint signoff

clean:
	rm -rf build

# rx_logic
RTL := rtl/rx_prbs_pkg.sv rtl/rx_checker.sv rtl/rx_train.sv rtl/rx_cdr.sv rtl/rx_regs.sv rtl/rx_logic.sv

.PHONY: lint logic crossed

# Verilator's lint, then Yosys through slang and a generic synth that must leave no warning
# (ABC's own notes are not Yosys warnings)
lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic; check -assert"
	! grep "^Warning:" build/lint/yosys.log

# block benches and the model's eye at the crossed corners, a sweep outside CI
crossed: venv
	$(PY) benches/crossed.py --folder build/crossed

# the logic bench: cases in Icarus against the model
logic: venv
	$(PY) benches/logic.py

# bring-up trace of the logic on the model at tt; the plot goes to doc/
training-trace: venv
	$(PY) benches/training_trace.py --folder build/trace/train_tt --out doc/training_trace.png

# the clock recovery's code through a bring-up on the model at tt, without and with 200 ppm
cdr-trace: venv
	$(PY) benches/cdr_trace.py --folder build/trace/cdr_tt --out doc/cdr_trace.png

# rx_logic through the stock ORFS flow, timed at the slow, fast and typical corners; then the
# routed layout as a PNG, drawn by KLayout from the flow's GDS
PYTHON_EXE ?= python3

.PHONY: flow layout-png datasheet-table training-trace cdr-trace channel-reach

flow: venv
	$(PY) benches/flow.py --folder build/flow/run

layout-png:
	$(PYTHON_EXE) flow/layout_png.py build/flow/run doc/rx_logic_layout.png

# the channel loss at which the model's eye at ss falls to 40 mVppd, with one transistor lane
channel-reach: venv
	$(PY) benches/channel_reach.py --jobs 2

# the datasheet's results table from a sign-off report; RUN names the run in the table
datasheet-table: venv
	$(PY) benches/datasheet_table.py build/signoff/moori/report.json --run "$(RUN)"

# Wire-load study, tolerance runs and margin scan, outside CI. JOBS runs go at once, each one
# ngspice process. The study's page also shows the tolerance runs, so they come first.
JOBS ?= 8

.PHONY: wire-study tolerances margin-scan

wire-study: venv
	@test -f build/study/tolerances.json || { echo "no build/study/tolerances.json: run make tolerances first"; exit 1; }
	$(PY) benches/study.py wire --jobs $(JOBS)
	$(PY) benches/study.py doc

tolerances: venv
	$(PY) benches/study.py tolerances --jobs $(JOBS)

margin-scan: venv
	$(PY) benches/margin_scan.py --jobs $(JOBS)
