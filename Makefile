# Coda-Ramp build and checks

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
export FLOW_HOME ?= /opt/orfs/flow
CONFIG := signoff/coda_ramp.toml
CORNER ?= tt
RTL := rtl/coda_ramp_ctrl.sv rtl/coda_ramp_ctrl_cosim.sv rtl/sg13g2_lgcp_1.sv

CONTROLLER = $(filter-out rtl/coda_ramp_ctrl_cosim.sv,$(RTL))
LOGIC_BENCHES := build/rtl/controller_tb.vvp build/rtl/logic_tb.vvp build/rtl/reset_tb.vvp

.PHONY: all setup rtl gmid conv logic plot test clean crossings op layout layout_rules layout_plot model_plot

all: setup rtl $(LOGIC_BENCHES) gmid layout flow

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

# the directed bench, the self-checking bench around the model, and the reset test
logic: $(LOGIC_BENCHES)
	for bench in $^; do vvp -n $$bench || exit 1; done

build/rtl/controller_tb.vvp: $(CONTROLLER) benches/controller_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s controller_tb $^

build/rtl/logic_tb.vvp: $(CONTROLLER) model/coda_ramp_model.sv benches/logic_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s logic_tb $^

build/rtl/reset_tb.vvp: $(CONTROLLER) benches/reset_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s reset_tb $^

# the routed controller, which the power bench reports on
FLOW_FINAL := build/flow/results/ihp-sg13g2/coda_ramp_ctrl/base/6_final.odb

.PHONY: flow flow_bench

flow: $(FLOW_FINAL)

FLOW_SOURCES := flow/config.mk flow/coda_ramp_ctrl.sdc flow/make_tracks.tcl flow/fastroute.tcl \
	flow/final_checks.tcl flow/violations.tcl

$(FLOW_FINAL): rtl/coda_ramp_ctrl.sv $(FLOW_SOURCES) coda_ramp/flow.py
	$(PYTHON) -m coda_ramp.flow build build/flow

# the flow bench runs the flow again in its own run folder
flow_bench:
	$(PYTHON) -m coda_ramp.flow bench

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

# the model's transfer and linearity, with the parameters that its bench printed at tt
MODEL_TT := $(firstword $(wildcard build/signoff/coda_ramp.sim.model/spec/model/tt/command.log \
	build/signoff/coda_ramp/spec/model/tt/command.log) build/signoff/coda_ramp.sim.model/spec/model/tt/command.log)

model_plot: setup
	$(PYTHON) -m coda_ramp.plot_model $(MODEL_TT) build/model_plot doc/model_transfer.png doc/model_inl_dnl.png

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

# outside CI: the comparator delay tables, and the datasheet plots drawn from them and the ramp run
.PHONY: delay_tables datasheet_plots
TABLES := tables/coda_ramp_tables.toml
TABLE_CORNERS := tt,slow,fast
RAMP_RUN := build/signoff/coda_ramp.sim.ramp/spec/ramp

delay_tables: setup
	$(SIGNOFF) sim $(TABLES) comparator_sweep --corner $(TABLE_CORNERS) --samples 0 -j 2
	$(SIGNOFF) sim $(TABLES) latch_sweep --corner $(TABLE_CORNERS) --samples 0 -j 2
	$(SIGNOFF) sim $(TABLES) comparator --corner $(TABLE_CORNERS) --samples 0 -j 2
	$(PYTHON) -m coda_ramp.delay_tables write build/tables

# from make delay_tables, and from signoff sim $(CONFIG) ramp --corner tt,slow,fast --samples 0
datasheet_plots: setup
	$(PYTHON) -m coda_ramp.plot_datasheet delay build/tables doc/comparator_delay.png \
		"Comparator delay at the nominal ramp rate, schematic preamp and latch" \
		"signoff sim $(TABLES) comparator_sweep --corner $(TABLE_CORNERS) --samples 0"
	$(PYTHON) -m coda_ramp.plot_datasheet ramp $(RAMP_RUN) doc/ramp_current.png \
		"Ramp current against ramp voltage, extracted ramp core" \
		"signoff sim $(CONFIG) ramp --corner $(TABLE_CORNERS) --samples 0"

clean:
	rm -rf build/rtl build/gmid build/gds build/signoff build/extracted build/model_plot build/tables build/flow build/setup.stamp
