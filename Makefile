CONFIG := signoff/clasp_delta.toml
CORNER ?= tt
SIM_FOLDER = build/signoff/clasp_delta.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all rtl typ trim hold layout model-sndr test unit signoff plots results

all: rtl

rtl: build/rtl/trim_seq.vvp

build/rtl/trim_seq.vvp: rtl/trim_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

typ: rtl
	signoff sim $(CONFIG) mod_dc --corner tt
	@tclsh measure/typ.tcl build/signoff/clasp_delta.sim.mod_dc/spec/mod_dc/tt/modulator

trim: rtl
	@echo "trim of the schematic int1 at $(CORNER): the drawn core does not exist yet"
	signoff sim $(CONFIG) trim --corner $(CORNER)

# 100 us hold of int1 at ff_hot, too long for CI
hold:
	signoff sim benches/hold.toml hold --corner ff_hot

layout model-sndr:
	@echo "make $@: not built yet, listed in signoff/pending"
	@false

unit:
	tclsh tests/all.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff: rtl
	@signoff run $(CONFIG) | tee build/signoff.log
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff

# datasheet plots and results table, from the folders of the last signoff run
plots:
	tclsh doc/plots/plots.tcl

results:
	tclsh doc/results.tcl markdown
