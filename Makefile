NGSPICE ?= ngspice
BUILD   := build
MINUTES_convert := 12
MINUTES_restart := 16

.PHONY: all logic layout layout-png flow logic-power setup test convert restart model-long sine-long figures clean

all: logic layout flow logic-power

logic: $(BUILD)/sar_logic_cosim.so

# vlnggen writes its object folder and library into the current folder
LOGIC_SOURCES := rtl/sar_logic_cosim.v rtl/sar_logic.sv rtl/openroad_clkgate.sv

$(BUILD)/sar_logic_cosim.so: $(LOGIC_SOURCES)
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && $(NGSPICE) vlnggen -- --x-initial-edge $(abspath $(LOGIC_SOURCES))
	mv $(BUILD)/vlnggen/sar_logic_cosim.so $@

layout: $(BUILD)/layout/cdac.gds

$(BUILD)/layout/cdac.gds: layout/cdac.py spice/cdac.spice
	python3 layout/cdac.py --output $@

layout-png: $(BUILD)/layout/cdac.gds
	$${PYTHON_EXE:-python3} layout/cdac_png.py $< doc/cdac_layout.png

# the flow starts afresh, because ORFS does not rebuild its stages when the configuration changes
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/sar_logic/base

flow: $(FLOW_RESULTS)/6_final.gds

$(FLOW_RESULTS)/6_final.gds: rtl/sar_logic.sv flow/run.sh flow/config.mk flow/sar_logic.sdc flow/tracks.tcl flow/fastroute.tcl
	rm -rf $(BUILD)/flow
	flow/run.sh

logic-power: $(BUILD)/flow/logic_power.txt

$(BUILD)/flow/logic_power.txt: $(FLOW_RESULTS)/6_final.gds flow/power_bench.v flow/power.py flow/sta.py flow/cells.py flow/liberty.py
	python3 -m flow.power

setup:
	python3 -m pip install -q -r requirements.txt

test: logic
	python3 -m pytest -q tests

# signoff's exit status also counts the rows that have no figure yet, so the run is judged by its
# own measurement, which fails on a missing, garbled or short table
convert: MEASURE_ARGS = --conversions 4
convert restart: $(BUILD)/sar_logic_cosim.so $(BUILD)/layout/cdac.gds $(BUILD)/flow/logic_power.txt
	@echo "$@: the whole converter on transistors at typ, about $(MINUTES_$@) minutes on one core"
	-signoff sim signoff/kawa_sar.toml $@ --corner typ
	python3 -m measure.$@ $(BUILD)/signoff/kawa_sar.sim.$@/spec/$@/typ/$@.txt --reference 0.9 $(MEASURE_ARGS)

# long model runs, too long for CI; their results are recorded in the datasheet with the run
LONG := $(BUILD)/long

model-long: all
	@echo "model-long: 300 mismatch samples at typ and at typ 125 C, about 30 minutes of CPU"
	-signoff sim signoff/kawa_sar.toml model --corner typ --samples 300 -j $$(nproc) --out $(LONG)/model
	test -s $(LONG)/model/spec/table.md

# a 64k-point sine on the blocks of the first 125 C sample that model-long ran
sine-long:
	test -d $(LONG)/model/spec/model/typ_temp_125_sample_1 || { echo "sine-long: run make model-long first"; exit 1; }
	python3 -m model.long $(LONG)/model/spec/model/typ_temp_125_sample_1 --temperature 125

# datasheet plots from the last sign-off of the kawa_sar configuration
figures:
	python3 -m measure.figures $(BUILD)/signoff/kawa_sar --output doc

clean:
	rm -rf $(BUILD)
