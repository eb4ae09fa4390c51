PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_PORTS = CLK RST_N D ROW_SEL COL_SEL

.PHONY: logic
logic: build/logic/kalora_logic.spice

build/logic/kalora_logic.v: rtl/kalora_logic.sv scripts/synth_logic.tcl
	mkdir -p build/logic
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl

build/logic/kalora_logic.spice: build/logic/kalora_logic.v scripts/logic_to_spice.py
	python3 scripts/logic_to_spice.py $< $(KIT_CELLS) $@ --ports $(LOGIC_PORTS)

KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# testbench on the RTL and on the gate netlist
.PHONY: logic-test
logic-test: build/logic/kalora_logic.v
	iverilog -g2012 -o build/logic/tb_rtl.vvp rtl/kalora_logic.sv tests/logic/kalora_logic_tb.sv
	vvp -n build/logic/tb_rtl.vvp
	iverilog -g2012 -gno-specify -o build/logic/tb_gate.vvp $(KIT_VERILOG)/sg13g2_udp.v \
		$(KIT_VERILOG)/sg13g2_stdcell.v build/logic/kalora_logic.v tests/logic/kalora_logic_tb.sv
	vvp -n build/logic/tb_gate.vvp

# drawn array; the script takes a second, so it always reruns
.PHONY: gds
gds:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) scripts/draw_array.py build/gds/kalora_array.gds

# logic through the stock OpenROAD flow, slack and route figures
.PHONY: flow
flow:
	scripts/flow.sh

# layout picture for the datasheet
.PHONY: png
png:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) scripts/draw_array.py build/gds/kalora_array.gds \
		--png doc/kalora_array.png

# everything the benches read that is built from source
.PHONY: build stimulus
build: logic gds

stimulus:
	python3 -m kalora.stimulus

# main job: the whole DAC at the typical corner
.PHONY: dac
dac: build
	signoff sim signoff/kalora.toml function --corner typical
	signoff sim signoff/kalora.toml settle --corner typical
	signoff sim signoff/kalora.toml supply --corner typical

# tests: product code, then the whole sign-off run of every configuration
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test
test: build
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the range crossings outside the sign-off corners, each block's short bench once
CROSSINGS = sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high,fast_cold_high,fast_hot_low,fast_mos_wcs_passives,slow_mos_bcs_passives

.PHONY: crossings
crossings: build
	signoff sim sweeps/crossings.toml shifter loop trim psrr supply headroom --corner $(CROSSINGS) --samples 0 \
		--out build/signoff/crossings

# drift of the trimmed offset at fast_hot with mismatch off on the trim pairs or the core, outside CI
.PHONY: drift-split
drift-split: build
	python3 scripts/drift_split.py
