# glecor: tables, sizing, sequencer, benches and sign-off

PYTHON ?= python3
CORNER ?= tt
BENCH ?= corr
FREQ ?= 1e9
AMP ?= 10m
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
FLOW_RESULT := build/flow/results/sky130hd/glecor_seq/base/6_final.v
FLOW_NETLIST ?= $(FLOW_RESULT)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps tables size size-check seq logic flow gates seq-yosys layout pictures merged pex crossings offset-breakdown split model datasheet typ corr wake sim pytest signoff test clean

all: deps tables size-check seq layout

# Python packages that the scripts import
deps: build/deps.stamp

build/deps.stamp:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk matplotlib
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

# sequencer's own benches in Icarus, and the stock OpenROAD flow, whose routed netlist
# (build/flow/results/sky130hd/glecor_seq/base/6_final.v) the sleep bench takes
logic:
	$(PYTHON) -m glecor.logic build/logic

flow: $(FLOW_RESULT)

$(FLOW_RESULT): rtl/glecor_seq.sv flow/config.mk flow/constraint.sdc glecor/flow.py
	$(PYTHON) -m glecor.flow build/flow

# the routed sequencer in the kit's SPICE cells, for the sleep bench
gates: build/seq/glecor_seq_gates.spice

build/seq/glecor_seq_gates.spice: $(FLOW_NETLIST) glecor/gates.py
	$(PYTHON) -m glecor.gates $(FLOW_NETLIST) $@

# a plain Yosys netlist of the sequencer, without placement, to stand in for the flow's
# (make gates FLOW_NETLIST=build/seq_yosys/glecor_seq.v)
seq-yosys: build/seq_yosys/glecor_seq.v

build/seq_yosys/glecor_seq.v: rtl/glecor_seq.sv
	mkdir -p build/seq_yosys
	yosys -q -l build/seq_yosys/yosys.log -p "read_liberty -lib $(LIBERTY); read_verilog -sv $<; \
	  synth -top glecor_seq; dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean; write_verilog -noattr $@"

# the six drawn leaves: device cells from the kit's generators through Magic, placed and strapped by gdstk
DRAWN := glecor_bias glecor_gm glecor_quad glecor_tdrv glecor_integ glecor_obuf
ANALOG := $(patsubst %,signoff/%.toml,$(DRAWN))

layout: $(patsubst %,build/gds/%.gds,$(DRAWN))

build/gds/%.gds: layout/%.py layout/kit.py cir/%.spice | build/deps.stamp
	$(PYTHON) -m layout.$*

# pictures of the drawn blocks for the documents, committed
pictures: layout
	for cell in $(DRAWN); do klayout -zz -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; done

# Magic's extraction of each drawn block, its fingers merged, which the channel's benches simulate
merged: $(patsubst %,build/merged/%.spice,$(DRAWN))

build/merged/%.spice: build/gds/%.gds signoff/%.toml glecor/merge.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m glecor.merge $*

# DRC in Magic and KLayout, LVS in netgen and extraction of each drawn block, then every bench of the
# channel on the extracted core
pex: merged seq gates
	@status=0; for config in $(ANALOG) signoff/glecor.toml; do signoff run $$config || status=1; done; exit $$status

# records outside CI: each block's shortest bench at the crossings, one sample's offset by term, and
# the paths' match and offsets over mismatch split by block
crossings: merged
	$(PYTHON) -m glecor.crossings --extracted

offset-breakdown: deps
	$(PYTHON) -m glecor.offset --seed 1

split: deps
	$(PYTHON) -m glecor.split --seeds 10

# error model: its block runs at one corner on the extracted core, the I path on the channel and both
# paths on the macro, then the range profiles and the gain plot, which are committed for tt
MODEL_SOURCES := $(wildcard glecor/model*.py) glecor/offset.py glecor/deck.py bench/window.inc bench/iq.inc

model: build/model/$(CORNER)/parameters.json
	$(PYTHON) -m glecor.model profile --corner $(CORNER)

build/model/%/parameters.json: $(MODEL_SOURCES) $(wildcard cir/*.spice) $(patsubst %,build/merged/%.spice,$(DRAWN)) | build/deps.stamp
	$(PYTHON) -m glecor.model fit --corner $*

# the platform's benches at one corner, on the netlists that the sign-off simulates: every leaf from
# its merged extraction. signoff's last line names any schematic it used.
RUNS := build/run

typ: seq merged
	@echo "typ at $(CORNER): extracted $(DRAWN) (build/merged), joined by the estimated wires between leaves in cir/glecor_channel.spice"
	signoff sim signoff/glecor.toml typ --corner $(CORNER) --out $(RUNS)/typ_$(CORNER)

corr: merged
	@echo "corr at $(CORNER): extracted $(DRAWN) (build/merged), joined by the estimated wires between leaves in cir/glecor_channel.spice"
	signoff sim signoff/glecor.toml corr --corner $(CORNER) --at freq=$(FREQ) --at amp=$(AMP) --out $(RUNS)/corr_$(CORNER)

wake: seq merged
	@echo "wake at $(CORNER): extracted $(DRAWN) (build/merged), joined by the estimated wires between leaves in cir/glecor_channel.spice"
	signoff sim signoff/glecor.toml wake --corner $(CORNER) --out $(RUNS)/wake_$(CORNER)

# one bench at one corner through sign-off
sim: seq merged
	signoff sim signoff/glecor.toml $(BENCH) --corner $(CORNER)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: seq gates merged
	@status=0; for config in $(CONFIGS); do start=$$(date +%s); signoff run $$config || status=1; \
	echo "== $$config took $$(( $$(date +%s) - start )) s"; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the datasheet from the last sign-off run, which it makes first on a fresh checkout
datasheet: model
	@[ -f build/signoff/glecor/report.json ] || $(MAKE) signoff
	$(PYTHON) -m glecor.datasheet

test: all pytest signoff datasheet

clean:
	rm -rf build
