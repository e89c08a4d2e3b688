CONFIG := signoff/bourdac.toml
CORNER ?= tt
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all synth test signoff check sim-% crossings clean

all: synth

synth: build/ctrl/ctrl.spice

build/ctrl/ctrl.json: rtl/bourdac_ctrl.sv rtl/synth.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

# every net carries the wire load that the routed flow gives for its fanout
build/ctrl/ctrl.spice: build/ctrl/ctrl.json bourdac/gates.py bourdac/wireload.py flow/wire_load.csv
	$(PYTHON) -m bourdac.gates $< $@ --rename trim_sw=TQ --wires flow/wire_load.csv

test: synth extracted
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, which is printed when all have ended
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: synth extracted
	mkdir -p build/logs
	pids=; for config in $(CONFIGS); do \
		log=build/logs/$$(basename $$config .toml).log; \
		( begin=$$(date +%s); signoff run $$config > $$log 2>&1; status=$$?; \
		  echo "$$config took $$(( $$(date +%s) - begin )) s" >> $$log; exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

check: test signoff

# the sequencer's logic bench and reset test alone, on the RTL and the gate netlist
.PHONY: logic
logic: synth
	$(PYTHON) -m benches.logic

# one bench at one corner while designing, for example `make sim-dac CORNER=slow`
sim-%: synth extracted
	signoff sim $(CONFIG) $* --corner $(CORNER)

# each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI;
# tau runs at both trim ends to show the trim span
CROSSINGS := ss_cold_high_vdd ff_hot_low_vdd ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := tau release supply loop startup hold

crossings: synth extracted
	mkdir -p runs/crossings
	failed=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		at=; [ $$bench = tau ] && at="--at trim=0,255 --at speed=0,1"; \
		signoff sim crossings/bourdac.toml $$bench --corner $$corner $$at > runs/crossings/$$corner.$$bench.log 2>&1 \
			|| { echo "$$bench failed at $$corner"; failed=1; }; \
		grep -E "^(row|$$bench) " runs/crossings/$$corner.$$bench.log; \
	done; done; exit $$failed

clean:
	rm -rf build

# the kit's stock OpenROAD flow on the sequencer, in build/flow, and its figures
.PHONY: flow wireload
flow:
	$(PYTHON) -m benches.flow

# the wire load of the sequencer's nets, fitted to the routed flow's wiring; the table is committed
FINAL_SPEF := build/flow/results/sky130hd/bourdac_ctrl/base/6_final.spef

wireload: flow
	$(PYTHON) -m bourdac.wireload $(FINAL_SPEF) flow/wire_load.csv

# core layout, drawn by magic in batch from the kit's generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/core.gds

# generated cells left from an earlier run are read back at the wrong scale, so the folder starts empty
build/layout/core.gds: layout/core.tcl layout/rcnet.tcl
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	$(MAGIC) layout/rcnet.tcl < /dev/null > build/layout/rcnet.log 2>&1
	test -s build/layout/rcnet.gds && test -s $@

# the core's own extraction: magic's netlist plus the poly line's body capacitance
.PHONY: extracted
extracted: build/body/core.spice

build/body/core.spice: build/layout/core.gds layout/body.py bourdac/spice.py cells/core.spice cells/driver.spice cells/rcnet.spice
	signoff extract -D body= signoff/core.toml core
	$(PYTHON) -m layout.body build/extracted/core.spice $@

# picture of the drawn core for the documents
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

doc/core_layout.png: build/layout/core.gds layout/snapshot.py
	$(KLAYOUT_PYTHON) layout/snapshot.py build/layout/core.gds $@ --width 1000

# datasheet plots from the last whole sign-off run: the dac bench at tt and the model at MODEL_CORNER
RUN := build/signoff/bourdac/spec
MODEL_CORNER ?= slow

.PHONY: plots
plots:
	$(PYTHON) -m bourdac.plots $(RUN)/dac/tt $(RUN)/model/$(MODEL_CORNER) doc
