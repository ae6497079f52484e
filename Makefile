# Coda-Ramp build and checks

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/coda_ramp.toml
CORNER ?= tt
RTL := rtl/coda_ramp_ctrl.sv rtl/coda_ramp_ctrl_cosim.sv


.PHONY: all setup rtl gmid conv logic plot test clean crossings op layout layout_rules layout_plot

all: setup rtl build/rtl/controller_tb.vvp gmid layout

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

rtl: build/rtl/coda_ramp_ctrl.vvp

build/rtl/coda_ramp_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s coda_ramp_ctrl_cosim $(RTL)

layout: build/gds/ramp_core.gds

build/gds/ramp_core.gds: layout/ramp_core.py layout/pcells.py build/setup.stamp
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) layout/ramp_core.py $@

logic: build/rtl/controller_tb.vvp
	vvp -n $<

build/rtl/controller_tb.vvp: rtl/coda_ramp_ctrl.sv benches/controller_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s controller_tb $^

gmid: setup
	$(PYTHON) -m coda_ramp.gmid build/gmid

conv: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) conv --corner $(CORNER) --samples 0

# from the conv run at typical of make conv, or else of make test
CONV_TT := $(firstword $(wildcard build/signoff/coda_ramp.sim.conv/spec/conv/tt/conv.txt \
	build/signoff/coda_ramp/spec/conv/tt/conv.txt) build/signoff/coda_ramp.sim.conv/spec/conv/tt/conv.txt)

plot: setup
	$(PYTHON) -m coda_ramp.plot_conv $(CONV_TT) doc/conv_tt.png \
		"conv at tt, extracted ramp core: accepted codes over each strobe"

test: setup rtl layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/ramp_core.toml
	$(SIGNOFF) run $(CONFIG)

layout_plot: build/gds/ramp_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/ramp_core_layout.png

# LU.b and the wide-metal spacing rules on the drawn core, with the klayout module of PYTHON_EXE
layout_rules: build/gds/ramp_core.gds
	$(PYTHON_EXE) -m coda_ramp.layout_rules build/gds/ramp_core.gds ramp_core \
		$(if $(SIGNOFF_NETLIST),--netlist $(SIGNOFF_NETLIST))

# outside CI: the short benches at the crossings, and the operating-point read
CROSSINGS := crossings/coda_ramp_crossings.toml
CROSSING_CORNERS := ss_1v32_cold,ss_1v08_hot,ff_1v08_hot,ff_1v32_cold,ff_1v08_cold,tt_1v08_hot,tt_1v32_cold,ss_1v08_cold_bcs,ff_1v32_hot_wcs
CROSSING_BENCHES := ramp sample_hold comparator stability preamp
OP_CORNERS := tt,slow,fast,$(CROSSING_CORNERS)

# A missed row fails the target only after every bench has run and the table is written.
crossings: setup layout
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 || status=1; \
	done; \
	$(PYTHON) -m coda_ramp.crossings $(CROSSINGS) doc/crossings.rst $(CROSSING_BENCHES) || status=1; \
	exit $$status

op: setup layout
	$(SIGNOFF) sim $(CROSSINGS) operating_point --corner $(OP_CORNERS) --samples 0 --schematic -j 2

clean:
	rm -rf build/rtl build/gmid build/gds build/signoff build/extracted build/setup.stamp
