# POMIR

CORNER ?= tt
VDH ?= 5.0
TEMP ?= 27
VTG ?= 2.5
RTD ?= 128
VTG_HIGH ?= 3.5
VTG_LOW ?= 1.0
VENV = build/venv
PYTHON ?= $(VENV)/bin/python

# Keep the operating point away from the tools, since iverilog reads TEMP as its temporary folder.
unexport CORNER VDH TEMP VTG RTD VTG_HIGH VTG_LOW

RTL = rtl/pomir_sequencer.sv rtl/pomir_sequencer_cosim.sv

.PHONY: all setup rtl sim noise findings test signoff clean

all: setup rtl

setup: $(VENV)/bin/python

$(VENV)/bin/python:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy matplotlib pytest

rtl: build/rtl/pomir_sequencer.vvp

build/rtl/pomir_sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

sim: setup rtl
	$(PYTHON) -m pomir.sim --corner $(CORNER) --vdh $(VDH) --temp $(TEMP) --vtg $(VTG) --rtd $(RTD)

noise: setup
	$(PYTHON) -m pomir.noise --corner $(CORNER) --vdh $(VDH) --temp $(TEMP)

findings: setup rtl
	$(PYTHON) -m pomir.findings --corner $(CORNER) --vdh $(VDH) --temp $(TEMP)

.PHONY: startup compliance crossings
startup: setup rtl
	$(PYTHON) -m pomir.findings --kept --corner $(CORNER) --vdh $(VDH) --temp $(TEMP)

compliance: setup
	$(PYTHON) -m pomir.compliance

crossings: setup rtl
	$(PYTHON) -m pomir.crossings

.PHONY: bitstream
bitstream: setup rtl
	$(PYTHON) -m pomir.bitstream --corner $(CORNER)

.PHONY: tester tester-levels tester-ranges
tester: setup rtl
	$(PYTHON) -m pomir.tester --corner $(CORNER) --vdh $(VDH) --temp $(TEMP) --vtg $(VTG) --rtd $(RTD)

tester-levels: setup rtl
	$(PYTHON) -m pomir.tester_levels --corner $(CORNER) --vdh $(VDH) --temp $(TEMP) --vtg $(VTG_HIGH) --vtg-low $(VTG_LOW) --rtd $(RTD)

tester-ranges: setup
	$(PYTHON) -m pomir.tester_ranges

.PHONY: calnoise
calnoise: setup
	$(PYTHON) -m pomir.calnoise --corner $(CORNER) --vdh $(VDH) --temp $(TEMP)

.PHONY: model
model: setup
	$(PYTHON) -m pomir.model fit --corner $(CORNER) --vdh $(VDH) --temp $(TEMP) --vtg $(VTG) --rtd $(RTD)

.PHONY: flow
flow: setup
	$(PYTHON) -m pomir.flow

.PHONY: wire-faults
wire-faults: setup rtl
	$(PYTHON) -m pomir.wire_faults --corners tt ss_cold ff_hot --vtg $(VTG) --rtd $(RTD)

.PHONY: logic
logic: setup
	$(PYTHON) -m pomir.logic

test: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/pomir.toml

.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pomir_mirror.tcl < /dev/null
	$(PYTHON_EXE) -m pomir.layout png --gds build/layout/pomir_mirror.gds --out doc/pomir_mirror_layout.png

.PHONY: pex
pex: setup layout
	signoff extract signoff/pomir_mirror.toml pomir_mirror
	$(PYTHON) -m pomir.layout pex --paths build/layout/pomir_mirror_paths.tsv --netlist build/extracted/pomir_mirror.spice

.PHONY: datasheet plots
RUN ?= build/signoff/pomir
MIRROR_RUN ?= build/signoff/pomir_mirror
datasheet: setup
	$(PYTHON) -m pomir.datasheet rst --run $(RUN) --mirror-run $(MIRROR_RUN) --name "$(NAME)" --out doc/datasheet.rst

plots: setup rtl
	$(PYTHON) -m pomir.datasheet plots --corner $(CORNER) --out doc

clean:
	rm -rf build

.PHONY: ci-times
ci-times: setup
	$(PYTHON) -m pomir.ci_times build/signoff/pomir build/signoff/pomir_mirror
