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

build/ctrl/ctrl.spice: build/ctrl/ctrl.json bourdac/gates.py
	$(PYTHON) -m bourdac.gates $< $@ --rename trim_sw=TQ

test:
	$(PYTHON) -m pytest -q tests

signoff: synth
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit $$?; done

check: test signoff

# one bench at one corner while designing, for example `make sim-dac CORNER=slow`
sim-%: synth
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
