NGSPICE ?= ngspice
BUILD   := build

.PHONY: all logic setup test convert restart clean

all: logic

logic: $(BUILD)/sar_logic_cosim.so

# vlnggen writes its object folder and library into the current folder
$(BUILD)/sar_logic_cosim.so: rtl/sar_logic_cosim.v rtl/sar_logic.sv
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && $(NGSPICE) vlnggen -- --x-initial-edge $(abspath rtl/sar_logic_cosim.v) $(abspath rtl/sar_logic.sv)
	mv $(BUILD)/vlnggen/sar_logic_cosim.so $@

setup:
	python3 -m pip install -q -r requirements.txt

test: logic
	python3 -m pytest -q tests

convert restart: logic
	signoff sim signoff/kawa_sar.toml $@ --corner typ

clean:
	rm -rf $(BUILD)
