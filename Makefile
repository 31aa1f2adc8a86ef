PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
PYTHON_EXE ?= python3
export TMPDIR := /tmp

.PHONY: all plate seq model layout test spin seq-bench flow clean

all: plate seq model layout

plate: build/plate/hall_plate.osdi

seq: build/seq/hall_seq.spice build/seq/hall_seq.vvp

build/plate/hall_plate.osdi: bench/plate/hall_plate.va
	mkdir -p $(@D)
	openvaf $< -o $@

build/seq/sg13g2_typ.lib: $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(@D)
	cp $< $@

model: build/model/hall_model_tb.vvp

build/model/hall_model_tb.vvp: model/hall_model.sv model/hall_model_tb.sv rtl/hall_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

layout: build/layout/hall_inamp.gds

build/layout/hall_inamp.gds: layout/hall_inamp.py cells/hall_inamp.spice cells/hall_inamp_opamp.spice
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/hall_inamp.py $@

build/seq/hall_seq.json: rtl/hall_seq.sv scripts/seq_synth.ys build/seq/sg13g2_typ.lib
	yosys -q -l build/seq/synth.log -s scripts/seq_synth.ys

build/seq/hall_seq.spice: build/seq/hall_seq.json scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

build/seq/hall_seq.vvp: bench/seq/hall_seq_cosim.sv rtl/hall_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests

spin: all
	signoff sim signoff/hall.toml spin --corner tt --samples 0

# the sequencer through the stock OpenROAD flow, into build/flow/
flow:
	SIGNOFF_DIR= $(PYTHON) flow/flow.py

seq-bench: plate seq
	signoff sim signoff/hall.toml seq --corner tt --samples 0 --out build/runs/seq

clean:
	rm -rf build

.PHONY: crossings tccorners
crossings: all
	scripts/crossings.sh

# the current-bias mode on transistors at every corner and temperature, outside CI
tccorners: all
	signoff sim bench/tccorners.toml tcspin_all --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/tccorners
