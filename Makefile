# Readout front end: characterisation, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise compression psrr power powerdown startup link wake bias_loop
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
LAYOUTS := $(filter-out layout/devices.py,$(wildcard layout/*.py))
GDS := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUTS))

.PHONY: all characterise crossings rtl gds plots datasheet-plots datasheet-table noise-sensitivity logic-test logic flow model-params model-ber model-eye unit-test signoff pending test clean

all: characterise

# Typical-corner characterisation of the whole circuit, with the drawn blocks
# extracted, then the ac bench and the operating point on the schematics alone.
# A missed row is printed as missed, since signoff/pending is the list of what is open.
characterise: rtl gds
	@mkdir -p build
	@rm -f build/characterise.log build/characterise_schematic.log
	@for bench in $(BENCHES); do \
	  signoff sim signoff/readout.toml $$bench --corner tt --samples 0 >> build/characterise.log 2>&1; \
	done; true
	@signoff sim signoff/readout.toml ac --corner tt --schematic > build/characterise_schematic.log 2>&1; true
	@signoff sim signoff/readout.toml op --corner tt --schematic >> build/characterise_schematic.log 2>&1; true
	@echo "Typical corner, drawn blocks extracted (signoff sim, log in build/characterise.log)"
	@grep -E '^row ' build/characterise.log | sed -e 's/^row //' -e 's/; .*//'
	@echo "Typical corner, every block a schematic (log in build/characterise_schematic.log)"
	@grep -o -E '(bw_ghz|gain_db|least_margin_mv)=[0-9.e+-]*' build/characterise_schematic.log

# Each block's own bench once at every crossing, outside CI
CROSSINGS := slow_hot_rlow slow_cold_rlow fast_hot_rlow fast_hot_rhigh
BLOCK_BENCHES := tb_det_bias tb_ftd_stage tb_gain_stage tb_sf_buffer tb_bias_gen loop

crossings:
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(BLOCK_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0 --schematic > /dev/null 2>&1; \
	  cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/run.log build/crossings/$$bench.$$corner.log || exit 1; \
	done; done
	$(PYTHON) scripts/crossings_report.py build/crossings/*.log > doc/crossings.rst

benches/prbs7.spice: scripts/prbs.py
	$(PYTHON) scripts/prbs.py > $@

# 100 bits of 50 mVpp unipolar burst, then 400 bits of 2 mVpp data, in volts at the detector's open circuit
benches/hold_pattern.spice: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --name hold_pattern --shuffled 2000:0.6:-0.025:0.025 --seed 1 > $@

benches/burst_pattern.spice: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --name burst_pattern --segment 100:0:0.05 --segment 400:-0.001:0.001 > $@

rtl: build/rtl/readout_ctrl.vvp

# Drawn blocks, from their klayout.db scripts (PYTHON_EXE must have the klayout module)
gds: $(GDS)

build/gds/%.gds: layout/%.py layout/devices.py cells/%.spice
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# Pictures of the drawn blocks for the docs, outside CI
plots: $(patsubst build/gds/%.gds,doc/%_layout.png,$(GDS))

doc/%_layout.png: build/gds/%.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# Datasheet plots from signoff sim runs, outside CI. Each run folder is copied to
# build/datasheet before the next run of its bench empties it.
DATASHEET_RUNS := ac:tt ac:slow_hot ac:slow_cold ac:fast_cold noise_density:tt noise_density:slow_hot compression:tt startup:tt link:tt
SIM_CORES ?= 2

datasheet-plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --user matplotlib
	@rm -rf build/datasheet && mkdir -p build/datasheet
	@git describe --always --dirty --abbrev=7 > build/datasheet/commit
	@for run in $(DATASHEET_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  command="signoff sim signoff/readout.toml $$bench --corner $$corner --samples 0"; \
	  echo "$$command"; rm -rf build/signoff/readout.sim.$$bench; \
	  $$command -j $(SIM_CORES) > build/datasheet/$$bench.$$corner.log 2>&1; \
	  cp -r build/signoff/readout.sim.$$bench/spec build/datasheet/$$bench.$$corner || exit 1; \
	  echo "$$command" > build/datasheet/$$bench.$$corner/command; \
	done
	$(PYTHON) scripts/plot_datasheet.py build/datasheet doc/plots

# Datasheet row table from the last signoff run of signoff/readout.toml (make test), outside CI
RUN_COMMIT ?= $(shell git describe --always --dirty)

datasheet-table:
	@test -s build/signoff/readout/spec/values.csv || { echo "no signoff run in build/signoff/readout"; exit 1; }
	{ echo ".. Written by 'make datasheet-table' (scripts/datasheet_table.py) from the signoff run of commit $(RUN_COMMIT)"; echo; \
	  $(PYTHON) scripts/datasheet_table.py build/signoff/readout; } > doc/datasheet_rows.rst

# Noise at tt and at the worst noise crossing with the low-threshold devices' flicker fit
# changed, outside CI. The kit's case is the signoff run, the others rerun its netlist.
NOISE_RUNS := tt=build/signoff/readout.sim.noise/spec/noise/tt \
  slow_hot_rlow=build/signoff/crossings.sim.noise/spec/noise/slow_hot_rlow

noise-sensitivity: gds
	rm -rf build/signoff/readout.sim.noise build/signoff/crossings.sim.noise
	signoff sim signoff/readout.toml noise --corner tt -j 1 > /dev/null 2>&1; true
	signoff sim signoff/crossings.toml noise --corner slow_hot_rlow -j 1 > /dev/null 2>&1; true
	$(PYTHON) scripts/noise_sensitivity.py $(addprefix --run ,$(NOISE_RUNS)) --jobs $(SIM_CORES) \
	  --commit $(RUN_COMMIT) --out doc/noise_sensitivity.rst

# Real-number model: a typical-corner parameter file for other benches, and long records outside CI
MODEL_RUN := build/signoff/readout.sim.model/spec/model/tt

model-params:
	signoff sim signoff/readout.toml model --corner tt
	@test -s $(MODEL_RUN)/readout_model.params || { echo "no parameter file in $(MODEL_RUN)"; exit 1; }
	{ echo "# Written by 'signoff sim signoff/readout.toml model --corner tt' (scripts/model_bench.py) at commit $$(git describe --always --dirty)"; \
	  cat $(MODEL_RUN)/readout_model.params; } > tests/cases/readout_model_tt.params

model-ber:
	signoff sim signoff/readout.toml model --corner tt
	$(PYTHON) scripts/model_records.py ber --params $(MODEL_RUN)/readout_model.params --out doc/model_ber.rst --command "make model-ber"

model-eye:
	signoff sim signoff/readout.toml model --corner tt
	$(PYTHON) scripts/model_records.py eye --params $(MODEL_RUN)/readout_model.params --out doc/model_eye.rst \
	  --picture doc/model_eye.png --command "make model-eye"

build/rtl/readout_ctrl.vvp: rtl/readout_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/readout_ctrl_tb: rtl/readout_ctrl.sv tb/readout_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

logic-test: build/rtl/readout_ctrl_tb
	vvp -n $<

# The logic bench around the model and the reset test, and the flow, as signoff runs them
logic:
	sh tb/run_logic.sh

flow:
	flow/run.sh

unit-test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because each one's longest runs (the wake, the
# model's block runs) leave cores idle at its end. Their reports follow in order.
signoff: rtl gds
	@rm -rf build/signoff-logs && mkdir -p build/signoff-logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  [ "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: rtl gds logic-test unit-test pending signoff

# What is still open; signoff run marks these rows open rather than failed
pending:
	@echo "== signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "nothing is pending"; fi

clean:
	rm -rf build
