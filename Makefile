LEAVES := wastro_opamp wastro_bias wastro_startup wastro_trim_dac wastro_array wastro_chopper \
          wastro_level_shifter wastro_vddd_detect
RTL := rtl/wastro_dem.sv rtl/wastro_trim_decode.sv rtl/wastro_logic.sv
# Subcircuit order of wastro_logic, which the xlogic instance in spice/wastro.spice follows. Buses run
# from bit 0 (unit_x from bit 1), and every name is the label of the routed GDS (trim[0], VDD).
LOGIC_PORTS := VDD VSS clk rst_n step trim state first unit_x unit_x0_n side_x_n seg bin
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
PYTHON_EXE ?= /opt/eda/bin/python3
GDS := build/gds/wastro_array.gds build/gds/wastro_opamp.gds build/gds/wastro_bias.gds build/gds/wastro_startup.gds \
       build/gds/wastro_trim_dac.gds build/gds/wastro_chopper.gds build/gds/wastro_level_shifter.gds \
       build/gds/wastro_vddd_detect.gds

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists logic model layout macro wire-loads crossings curves flow flow-plot sensor constants test unit signoff clean

all: netlists flow logic model layout macro

netlists: $(NETLISTS)

# several xschem runs in one second need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }

# LOGIC
# The transistor netlist is written from the flow's final netlist, so it holds the clock tree and the
# hold buffers of the routed block.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
FLOW_RESULTS := build/flow/results/ihp-sg13g2/wastro_logic/base
FLOW_FINAL := $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.def

logic: build/logic/wastro_logic.spice

build/logic/wastro_logic.json: $(FLOW_RESULTS)/6_final.v
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/read.log \
		-p 'read_liberty -lib $(KIT_LIBERTY); read_verilog $<; hierarchy -check -top wastro_logic; write_json $@' > /dev/null

build/logic/wastro_logic.spice: build/logic/wastro_logic.json $(FLOW_RESULTS)/6_final.def scripts/logic_spice.py Makefile
	$(PYTHON) scripts/logic_spice.py --ports '$(LOGIC_PORTS)' --def $(FLOW_RESULTS)/6_final.def $< $@

# MODEL
model: build/model/wastro_reading.svh

build/model/wastro_reading.svh: wastro/constants.py scripts/reading_svh.py
	$(PYTHON) scripts/reading_svh.py $@

# LAYOUT
# The scripts place the kit's own PCells, so they need the klayout module of the EDA Python.
layout: $(GDS)

build/gds/wastro_array.gds: layout/wastro_array.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/wastro_array.py $(@D)

build/gds/wastro_opamp.gds build/gds/wastro_bias.gds build/gds/wastro_startup.gds &: layout/wastro_loop.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/wastro_loop.py $(@D)

build/gds/wastro_trim_dac.gds: layout/wastro_dac.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/wastro_dac.py $(@D)

build/gds/wastro_chopper.gds: layout/wastro_chopper.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/wastro_chopper.py $(@D)

build/gds/wastro_level_shifter.gds build/gds/wastro_vddd_detect.gds &: layout/wastro_control.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/wastro_control.py $(@D)

# MACRO
# The macro script reads every leaf's GDS and the routed logic. Its LVS reference is the top-level
# SPICE without the estimated wire loads, which the drawn macro holds as real wiring.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

macro: build/gds/wastro.gds build/lef/wastro.lef build/lvs/wastro.spice

build/gds/wastro.gds: layout/wastro_macro.py $(GDS) build/flow/results/ihp-sg13g2/wastro_logic/base/6_final.gds
	$(PYTHON_EXE) layout/wastro_macro.py $(@D)

build/lef/wastro.lef: build/gds/wastro.gds layout/wastro_macro_lef.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wastro_macro_lef.tcl > build/gds/wastro_lef.log 2>&1
	@grep -q '^MACRO wastro' $@ || { echo "magic wrote no LEF (see build/gds/wastro_lef.log)"; exit 1; }

# the top level's wire loads against the extracted macro's wiring between blocks
wire-loads: macro
	signoff extract signoff/wastro_macro.toml wastro
	signoff extract signoff/wastro.toml $(LEAVES) wastro_logic
	$(PYTHON) scripts/wire_loads.py spice/wastro.spice build/extracted/wastro.spice \
		$(LEAVES:%=build/extracted/%.spice) build/extracted/wastro_logic.spice

build/lvs/wastro.spice: spice/wastro.spice
	@mkdir -p $(@D)
	grep -v ' cparasitic ' $< > $@

include benches/crossings/crossings.mk

# MODEL RECORDS
# Datasheet records from the model bench. Each record's first line names the target that wrote it,
# and a failed run is recorded with its reason before the target fails.
MODEL_CORNERS := tt slow_cold fast_hot
MODEL_SAMPLES := 200

.PHONY: model-records $(MODEL_CORNERS:%=model-samples-%)

model-records:
	rm -rf build/records/model_nominal
	mkdir -p build/records/model_nominal doc/records
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/wastro.toml model --corner $$corner --samples 0 -j 1 \
			--out build/records/model_nominal/$$corner > build/records/model_nominal/$$corner.log 2>&1; \
	done; true
	$(PYTHON) -m benches.model_records errors --target $@ --out doc/records/model_error.csv \
		$(MODEL_CORNERS:%=build/records/model_nominal/%)
	$(PYTHON) -m benches.model_records transfer --target $@ --out doc/records/model_transfer.csv \
		build/records/model_nominal/tt

# one corner's mismatch run, the nominal run included; about 35 minutes on two cores
$(MODEL_CORNERS:%=model-samples-%): model-samples-%:
	rm -rf build/records/model_samples_$*
	mkdir -p build/records/model_samples_$* doc/records
	-signoff sim signoff/wastro.toml model --corner $* --samples $(MODEL_SAMPLES) -j 2 \
		--out build/records/model_samples_$* > build/records/model_samples_$*.log 2>&1
	$(PYTHON) -m benches.model_records samples --target $@ --expect $$(($(MODEL_SAMPLES) + 1)) \
		--out doc/records/model_samples_$*.csv build/records/model_samples_$*
	$(PYTHON) -m benches.model_records envelope --target $@ \
		--out doc/records/model_envelope_$*.csv build/records/model_samples_$*

# FLOW
# The routed block and its reports stay in build/flow, outside the flow's own folder. The flow bench
# runs here without SIGNOFF_DIR, which would send it to a sign-off run folder.
flow: $(FLOW_FINAL)

$(FLOW_FINAL) &: $(RTL) flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) benches/flow.py
	env -u SIGNOFF_DIR $(PYTHON) -m benches.flow

flow-plot: flow
	$(PYTHON_EXE) flow/plot.py

# DATASHEET CURVES
# Waveforms for the datasheet's plots, kept in build/: loop gain, noise and supply rejection at every
# corner, start-up at slow_cold.
CURVES := build/curves

curves: all
	signoff sim signoff/wastro.toml loop -j 2 --out $(CURVES)/loop
	signoff sim signoff/wastro.toml startup -j 2 --corner slow_cold --at temp=-40 --out $(CURVES)/startup
	signoff sim signoff/wastro.toml noise -j 2 --at temp=27 --out $(CURVES)/noise
	signoff sim signoff/wastro.toml psrr -j 2 --out $(CURVES)/psrr

sensor: all
	$(PYTHON) -m benches.sensor --verbose

constants: all
	$(PYTHON) scripts/fit_constants.py

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side. A deck that two runs simulate alike (the start-up points of
# wastro and wastro_control, the sensor's 27 C readings of one corner) is simulated once, through the
# folder that WASTRO_SHARED_RUNS names (benches/simulate.py). signoff starts a configuration's runs in
# the order of its rows, and wastro's sensor rows, with three readings in a row each, come after its
# model and start-up rows, so the CI ends with them. wastro and wastro_control start first, and
# wastro_control takes all 12 start-up points at once (-j 12), which wastro's startup rows then read.
# The macro's and the four blocks' configurations start when wastro_control has ended, at nice 10,
# on the cores that the sensor's readings leave idle. Each run's output is printed whole at the end.
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_LATER := signoff/wastro_macro.toml signoff/wastro_array.toml signoff/wastro_chopper.toml \
	signoff/wastro_dac.toml signoff/wastro_loop.toml
SIGNOFF_FIRST := $(filter-out $(SIGNOFF_LATER) signoff/wastro_control.toml,$(SIGNOFF_RUNS))

signoff: all
	@rm -rf build/shared-runs; mkdir -p build/signoff-logs build/shared-runs
	@export WASTRO_SHARED_RUNS=$(CURDIR)/build/shared-runs; \
	run() { name=$$(basename $$1 .toml); \
		$$2 signoff run $$3 $$1 > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.status; }; \
	for config in $(SIGNOFF_FIRST); do run $$config "" "" & done; \
	( run signoff/wastro_control.toml "" "-j 12"; \
	  for config in $(SIGNOFF_LATER); do run $$config "nice -n 10" "" & done; wait ) & \
	wait; \
	status=0; for config in $(SIGNOFF_RUNS); do name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
		[ "$$(cat build/signoff-logs/$$name.status)" = 0 ] || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build
