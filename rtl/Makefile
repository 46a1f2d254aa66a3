ROOT := $(abspath ..)
OUT ?= $(ROOT)/build/rtl
PRESET_CODE ?= 121
PRESET_BAND ?= 0
SOURCES := dac_decode.sv pi_decode.sv band_decode.sv detect_decode.sv integrator.sv vote.sv search.sv sequencer.sv regs.sv habqdll_logic.sv

.PHONY: all lint clean

all: lint
	python3 build.py $(OUT) $(PRESET_CODE) $(PRESET_BAND)

lint:
	verilator --lint-only -Wall --top-module habqdll_logic $(SOURCES)

clean:
	rm -rf $(OUT)
