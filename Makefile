PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
TRACKER_PORTS := strobe rst_n vddl_ok side ended \
	code_a_0 code_a_1 code_a_2 code_a_3 code_a_4 code_a_5 \
	code_b_0 code_b_1 code_b_2 code_b_3 code_b_4 code_b_5
CONFIG := signoff/fogflip.toml
DESIGN := benches/design.toml

.PHONY: all typ corners slow coldstart test clean

all: build/logic/tracker.sp build/logic/tracker_cosim.vvp

build/logic/tracker_syn.v: logic/tracker.sv logic/synth.tcl
	mkdir -p build/logic
	LIB=$(LIB) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl

build/logic/tracker.sp: build/logic/tracker_syn.v scripts/vlog2spice.py
	python3 scripts/vlog2spice.py $< $(CELLS)/spice/sky130_fd_sc_hd.spice tracker $(TRACKER_PORTS) > $@.tmp
	mv $@.tmp $@

# d_cosim takes its ports from the first root module, so -s keeps the kit's cell models out of the roots
build/logic/tracker_cosim.vvp: logic/tracker_cosim_top.sv build/logic/tracker_syn.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s tracker_cosim_top -o $@ $< \
		$(CELLS)/verilog/primitives.v $(CELLS)/verilog/sky130_fd_sc_hd.v build/logic/tracker_syn.v

typ: all
	signoff sim $(DESIGN) gain --corner tt

corners: all
	signoff run $(CONFIG)

slow: all
	signoff sim $(DESIGN) detect --corner tt

coldstart: all
	signoff sim $(DESIGN) coldstart --corner tt

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
