# ----------------------------------------------------------------------------
# Makefile  build, benches and sign-off of swadec
# ----------------------------------------------------------------------------

PYTHON  := .venv/bin/python
CONFIG  := signoff/swadec.toml
CORNER  ?= tt
VVP     := build/rtl/swadec_seq.vvp
BENCHES := read_fast read_lp pattern power_fast power_lp standby
BLOCKS  := dec_block dec_energy sa_offset column_rw seq_cosim
VECTORS := $(BENCHES:%=build/vectors/%.json)

.PHONY: all setup rtl vectors netlists test signoff pattern_full area \
        $(BENCHES) $(BLOCKS)

all: setup rtl vectors

# ----------------------------------------------------------------------------
# Set-up and build
# ----------------------------------------------------------------------------

setup: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $(PYTHON)

rtl: $(VVP)

$(VVP): rtl/swadec_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

vectors: $(VECTORS)

build/vectors/%.json: tb/stimulus.py | $(PYTHON)
	$(PYTHON) tb/stimulus.py $* --out build/vectors

netlists:
	python3 cells/gen_array.py
	python3 cells/gen_swadec.py
	python3 cells/gen_dec_sa.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: setup rtl vectors
	$(PYTHON) -m pytest -q tests

signoff: setup rtl vectors
	signoff run $(CONFIG)

$(BENCHES) $(BLOCKS): setup rtl vectors
	signoff sim $(CONFIG) $@ --corner $(CORNER)

pattern_full: setup rtl build/vectors/pattern_full.json
	signoff sim tb/long.toml pattern_full --corner $(CORNER)

area: setup
	$(PYTHON) -m swadec.area cells/*.sp
