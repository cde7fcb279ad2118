# Readout front end: characterisation, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise compression power startup link wake bias_loop
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := build/gds/ftd_stage.gds

.PHONY: all characterise crossings rtl layouts plots logic-test unit-test signoff test clean

all: characterise

# Typical-corner characterisation of the whole circuit. A missed row is printed
# as missed, since signoff/pending is the list of what is open.
characterise: rtl
	@mkdir -p build
	@rm -f build/characterise.log
	@for bench in $(BENCHES); do \
	  signoff sim signoff/readout.toml $$bench --corner tt --samples 0 >> build/characterise.log 2>&1; \
	done; true
	@echo "Typical corner, schematics with wire loads (signoff sim, log in build/characterise.log)"
	@grep -E '^row ' build/characterise.log | sed -e 's/^row //' -e 's/; .*//'
	@grep -o 'bw_schematic_ghz=[0-9.e+-]*' build/characterise.log | sed 's/=/ on the schematic, no extracted blocks yet: /'

# Each block's own bench once at every crossing, outside CI
CROSSINGS := slow_hot_rlow slow_cold_rlow fast_hot_rlow fast_hot_rhigh
BLOCK_BENCHES := tb_det_bias tb_ftd_stage tb_gain_stage tb_sf_buffer tb_bias_gen

crossings:
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(BLOCK_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0 > /dev/null 2>&1; \
	  cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/run.log build/crossings/$$bench.$$corner.log || exit 1; \
	done; done
	$(PYTHON) scripts/crossings_report.py build/crossings/*.log > doc/crossings.rst

benches/prbs7.spice: scripts/prbs.py
	$(PYTHON) scripts/prbs.py > $@

rtl: build/rtl/readout_ctrl.vvp

# Drawn blocks, from their klayout.db scripts
layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/devices.py cells/%.spice
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $<

plots: $(patsubst build/gds/%.gds,doc/%_layout.png,$(LAYOUTS))

doc/%_layout.png: build/gds/%.gds scripts/plot_layout.py
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $< $@

build/rtl/readout_ctrl.vvp: rtl/readout_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/readout_ctrl_tb: rtl/readout_ctrl.sv tb/readout_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

logic-test: build/rtl/readout_ctrl_tb
	vvp -n $<

unit-test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layouts
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: rtl logic-test unit-test signoff

clean:
	rm -rf build
