CONFIG := signoff/clasp_delta.toml
CORNER ?= tt
SIM_FOLDER = build/signoff/clasp_delta.sim.$(1)/spec/$(1)/$(CORNER)

# The PCell library writes its preprocessed modules under fixed names in Python's
# temporary folder and deletes them, so two runs sharing that folder race. Each
# run gets a folder of its own.
klayout = tmp=$$(mktemp -d) && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout:$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech \
	klayout -n sg13g2 -zz $(1); status=$$?; rm -rf $$tmp; exit $$status

.PHONY: all rtl typ trim gds netlist layout layout-plot stability hold model-sndr test unit signoff plots results

all: rtl

rtl: build/rtl/trim_seq.vvp

build/rtl/trim_seq.vvp: rtl/trim_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

typ: rtl
	signoff sim $(CONFIG) mod_dc --corner tt
	@tclsh measure/typ.tcl build/signoff/clasp_delta.sim.mod_dc/spec/mod_dc/tt/modulator

# the drawn integrators; each script takes seconds, so they always run
gds:
	$(call klayout,-r layout/int1.py)
	$(call klayout,-r layout/int2.py)

# Magic writes every finger as a device of its own, which made the modulator
# runs nearly twice as slow, so the simulated netlists have them merged
netlist: gds
	signoff extract signoff/int1.toml int1 -D int1_extracted=
	tclsh layout/merge_fingers.tcl build/extracted/int1.spice build/layout/int1_merged.spice
	signoff extract signoff/int2.toml int2 -D int2_extracted=
	tclsh layout/merge_fingers.tcl build/extracted/int2.spice build/layout/int2_merged.spice

layout: rtl netlist
	signoff run signoff/int1.toml
	signoff run signoff/int2.toml
	signoff sim $(CONFIG) trim --corner $(CORNER)

layout-plot: gds
	$(call klayout,-rd png=doc/plots/int1_layout.png -r layout/int1.py)
	$(call klayout,-rd png=doc/plots/int2_layout.png -r layout/int2.py)

trim: rtl netlist
	signoff sim $(CONFIG) trim --corner $(CORNER)

# op-amp and common-mode loops at both ends of the code range, op-amp 1 in every mode
stability: rtl netlist
	signoff sim $(CONFIG) stability --corner $(CORNER)

# 100 us hold of int1 at ff_hot, too long for CI
hold:
	signoff sim benches/hold.toml hold --corner ff_hot

# the real-number model after the trim and block simulations at CORNER
model-sndr: rtl netlist
	signoff sim $(CONFIG) model_sndr --corner $(CORNER)
	@grep -h '^sndr_db = ' $(call SIM_FOLDER,model_sndr)/command.log

# trim sequencer: self-checking bench, reset test in Icarus, stock OpenROAD flow
.PHONY: seq-bench seq-reset seq-flow

seq-bench:
	tclsh tb/seq.tcl bench

seq-reset:
	tclsh tb/seq.tcl reset

seq-flow:
	tclsh flow/seq_flow.tcl

unit:
	tclsh tests/all.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

# the short configurations run beside the long one, on the cores that its
# last runs leave idle; the two integrators one after the other
signoff: rtl netlist
	@{ signoff run signoff/int1.toml > build/signoff_int1.log 2>&1; \
	signoff run signoff/int2.toml > build/signoff_int2.log 2>&1; } & \
	signoff run signoff/crossed.toml > build/signoff_crossed.log 2>&1 & \
	signoff run $(CONFIG) > build/signoff.log 2>&1; \
	wait
	@cat build/signoff_int1.log build/signoff_int2.log build/signoff_crossed.log build/signoff.log
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/signoff_int1.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff_int2.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff_crossed.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff

# datasheet plots and results table, from the run folders of a signoff run;
# PLOTS picks some of spectrum, trim_rc, modulator and loop
RUNS ?= build/signoff/clasp_delta/spec
FORMAT ?= markdown

plots:
	tclsh doc/plots/plots.tcl $(RUNS) $(PLOTS)

results:
	tclsh doc/results.tcl $(FORMAT) $(RUNS)/values.csv
