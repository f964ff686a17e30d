# glecor: tables, sizing, sequencer, benches and sign-off

PYTHON ?= python3
CORNER ?= tt
BENCH ?= corr
FREQ ?= 1e9
AMP ?= 10m
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps tables size size-check seq typ corr wake sim pytest signoff test clean

all: deps tables size-check seq

# Python packages that the scripts import
deps: build/deps.stamp

build/deps.stamp:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	mkdir -p build && touch $@

# device tables and sizes
tables: build/tables/nfet_01v8.csv

build/tables/nfet_01v8.csv: glecor/tables.py glecor/spice.py | build/deps.stamp
	$(PYTHON) -m glecor.tables build/tables

size: tables
	$(PYTHON) -m glecor.size

size-check: tables
	$(PYTHON) -m glecor.size --check

# sequencer for d_cosim, with the kit's functional cell models
seq: build/seq/glecor_seq

build/seq/glecor_seq: rtl/glecor_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s glecor_seq -o $@ $< $(CELLS)/primitives.v $(CELLS)/sky130_fd_sc_hd.v

# benches outside sign-off
typ: deps seq
	$(PYTHON) -m glecor.run typ --corner $(CORNER)

corr: deps
	$(PYTHON) -m glecor.run corr --corner $(CORNER) -p freq=$(FREQ) -p amp=$(AMP)

wake: deps seq
	$(PYTHON) -m glecor.run wake --corner $(CORNER)

# one bench at one corner through sign-off
sim: seq
	signoff sim signoff/glecor.toml $(BENCH) --corner $(CORNER)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: seq
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: all pytest signoff

clean:
	rm -rf build
