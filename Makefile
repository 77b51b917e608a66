LEAVES := wastro_opamp wastro_bias wastro_startup wastro_trim_dac wastro_array wastro_chopper \
          wastro_level_shifter wastro_vddd_detect
RTL := rtl/wastro_dem.sv rtl/wastro_trim_decode.sv rtl/wastro_logic.sv
LOGIC_PORTS := clk rst_n step trim state first unit_x unit_x0_n side_x_n seg bin
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
PYTHON_EXE ?= /opt/eda/bin/python3
GDS := build/gds/wastro_array.gds build/gds/wastro_opamp.gds build/gds/wastro_bias.gds build/gds/wastro_startup.gds \
       build/gds/wastro_trim_dac.gds build/gds/wastro_chopper.gds build/gds/wastro_level_shifter.gds \
       build/gds/wastro_vddd_detect.gds

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists logic model layout crossings curves flow flow-plot sensor constants test unit signoff clean

all: netlists logic model layout

netlists: $(NETLISTS)

# several xschem runs in one second need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }

logic: build/logic/wastro_logic.spice

build/logic/wastro_logic.json: $(RTL) scripts/synth.tcl
	@mkdir -p $(@D)
	OUT=$(@D) TMPDIR=/tmp yosys -q -c scripts/synth.tcl -l $(@D)/synth.log > /dev/null

build/logic/wastro_logic.spice: build/logic/wastro_logic.json scripts/logic_spice.py Makefile
	$(PYTHON) scripts/logic_spice.py --ports '$(LOGIC_PORTS)' $< $@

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
# The routed block and its reports stay in build/flow, outside the flow's own folder.
flow:
	$(PYTHON) -m benches.flow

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

# The configurations run side by side, so that the long runs of one fill the cores that the tail of
# another leaves idle. Each run's output is printed whole once all have ended.
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(CONFIGS))

signoff: all
	@mkdir -p build/signoff-logs
	@for config in $(SIGNOFF_RUNS); do name=$$(basename $$config .toml); \
		( signoff run $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(SIGNOFF_RUNS); do name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
		[ "$$(cat build/signoff-logs/$$name.status)" = 0 ] || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build
