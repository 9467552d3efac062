# ----------------------------------------------------------------------------
# Makefile  build, benches and sign-off of swadec
# ----------------------------------------------------------------------------

PYTHON  := .venv/bin/python
CONFIG  := signoff/swadec.toml
CORNER  ?= tt
VVP     := build/rtl/swadec_seq.vvp
BENCHES := read_fast read_lp pattern power_fast power_lp standby
BLOCKS  := dec_block dec_energy dec_trip sa_offset column_rw cell_margin seq_cosim seq_flow model
VECTORS := $(BENCHES:%=build/vectors/%.json)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# A whole-macro ngspice run holds 2.3 GB and is bound by memory, so its heap
# asks for huge pages where the kernel offers them.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

.PHONY: all setup rtl vectors layout netlists test signoff pattern_full area model_records \
        dec_compare pin_load gate_paths seq_power seq_bench $(BENCHES) $(BLOCKS)

all: setup rtl vectors layout

# ----------------------------------------------------------------------------
# Set-up and build
# ----------------------------------------------------------------------------

setup: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $(PYTHON)

rtl: $(VVP)

$(VVP): rtl/swadec_seq.sv rtl/swadec_clock_gate.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

vectors: $(VECTORS)

build/vectors/%.json: tb/stimulus.py | $(PYTHON)
	$(PYTHON) tb/stimulus.py $* --out build/vectors

# Magic exits 0 after a script error, so the GDS is removed first and must
# come back.
layout:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dec_core.tcl < /dev/null > build/layout.log 2>&1 || true
	test -s build/layout/dec_core.gds || { tail -n 20 build/layout.log; exit 1; }

netlists:
	python3 cells/gen_array.py
	python3 cells/gen_swadec.py
	python3 cells/gen_dec_sa.py
	python3 cells/gen_dec_core.py
	python3 tb/gen_core_bench.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup rtl vectors
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/dec_core.toml
	signoff run $(CONFIG)

$(BENCHES) $(BLOCKS): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

seq_bench:
	tb/seq_bench.sh

pattern_full: all build/vectors/pattern_full.json
	signoff sim tb/long.toml pattern_full --corner $(CORNER)

# decoder energy over long address streams from the model, and its ratio
# against nor_dec over the five transitions
model_records: all
	signoff sim tb/long.toml model_records --corner $(CORNER)

# the decoder against nor_dec beside the energy row, outside CI
dec_compare: all
	signoff sim tb/long.toml dec_compare --corner $(CORNER)

# the macro's input pin capacitance, which flow/swadec_seq.sdc takes at ss
pin_load: all
	signoff sim tb/long.toml pin_load --corner $(CORNER)

# Vectorless power of the sequencer from the flow run of gate_paths
seq_power:
	SEQ_RESULTS=build/flow/orfs/results/sky130hd/swadec_seq/base SEQ_SDC=flow/swadec_seq.sdc \
	    openroad -no_splash -exit flow/power.tcl

area: setup
	$(PYTHON) -m swadec.area cells/*.sp

# The routed wle and sae paths and the co-simulation delays are typed out
# from a flow run, which takes minutes, so they are not part of netlists.
# seq_flow checks the committed copies.
gate_paths:
	rm -rf build/flow
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/seq_flow.sh || true
	test -s build/flow/seq_delays.sp
	test -s build/flow/seq_gate_paths.sp
	cp build/flow/seq_delays.sp build/flow/seq_gate_paths.sp tb/
