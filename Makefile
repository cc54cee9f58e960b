NGSPICE ?= ngspice
BUILD   := build
MINUTES_convert := 12
MINUTES_restart := 16

.PHONY: all logic layout layout-png setup test convert restart clean

all: logic layout

logic: $(BUILD)/sar_logic_cosim.so

# vlnggen writes its object folder and library into the current folder
$(BUILD)/sar_logic_cosim.so: rtl/sar_logic_cosim.v rtl/sar_logic.sv
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && $(NGSPICE) vlnggen -- --x-initial-edge $(abspath rtl/sar_logic_cosim.v) $(abspath rtl/sar_logic.sv)
	mv $(BUILD)/vlnggen/sar_logic_cosim.so $@

layout: $(BUILD)/layout/cdac.gds

$(BUILD)/layout/cdac.gds: layout/cdac.py spice/cdac.spice
	python3 layout/cdac.py --output $@

layout-png: $(BUILD)/layout/cdac.gds
	$${PYTHON_EXE:-python3} layout/cdac_png.py $< doc/cdac_layout.png

setup:
	python3 -m pip install -q -r requirements.txt

test: logic
	python3 -m pytest -q tests

# signoff's exit status also counts the rows that have no figure yet, so the run is judged by its
# own measurement, which fails on a missing, garbled or short table
convert: MEASURE_ARGS = --conversions 4
convert restart: logic
	@echo "$@: the whole converter on transistors at typ, about $(MINUTES_$@) minutes on one core"
	-signoff sim signoff/kawa_sar.toml $@ --corner typ
	python3 -m measure.$@ $(BUILD)/signoff/kawa_sar.sim.$@/spec/$@/typ/$@.txt --reference 0.9 $(MEASURE_ARGS)

clean:
	rm -rf $(BUILD)
