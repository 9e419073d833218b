# NOTAC: build and run targets. `make` builds everything that the benches need from source.
#   make cosim      the logic as a d_cosim library (Verilator through ngspice's vlnggen)
#   make rtl-test   the controller's own self-checking Icarus bench (timing, search, modes)
#   make test       pytest of the Python product code
#   make channel    the whole channel at the typical corner (imb -50 fF), and its waveform plot
#   make trim-sweep every trim code and the half step (result in doc/results/)
#   make lsh-cross  the level shifter at ss, -40 C, DVDD 1.08 V, AVDD 3.6 V with mismatch (F4)
#   make crossings  each block bench at the crossings of the ranges (F5, fast-hot 3.0 V, passives
#                   against MOS), one run at a time; result in doc/results/crossings.md
#   make layout     the drawn core's GDS from its script (build/layout/notac_core.gds)
#   make lvs-netlist the LVS netlists of the drawn core's cells (build/lvs/, tools/lvs_netlist.py)
#   make flow       the logic through the kit's stock OpenROAD flow and OpenSTA at its slow and
#                   fast corners (flow/run.sh; outputs in build/flow, two threads)
#   make signoff    signoff run signoff/notac.toml (the acceptance check)
PYTHON ?= python3
BUILD := build
RTL := rtl/notac_ctrl.sv
COSIM := $(BUILD)/rtl/notac_ctrl_cosim.so

.PHONY: all cosim layout lvs-netlist flow rtl-test test channel trim-sweep lsh-cross crossings signoff clean

all: cosim layout lvs-netlist

cosim: $(COSIM)

$(COSIM): rtl/notac_ctrl_cosim.v $(RTL)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen -- --top-module notac_ctrl_cosim -Wall -Wno-DECLFILENAME \
	  ../../rtl/notac_ctrl_cosim.v ../../rtl/notac_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@

rtl-test:
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -Wall -o $(BUILD)/tb/notac_ctrl_tb rtl/notac_ctrl.sv tests/rtl/notac_ctrl_tb.sv
	cd $(BUILD)/tb && vvp -n notac_ctrl_tb | tee notac_ctrl_tb.log
	grep -q "^rtl: [0-9]* passed, 0 failed" $(BUILD)/tb/notac_ctrl_tb.log

test:
	$(PYTHON) -m pytest tests -q

channel: cosim
	signoff sim signoff/notac.toml channel --corner tt --at imb_ff=-50 --samples 0
	$(PYTHON) tools/plot_channel.py build/signoff/notac.sim.channel/spec/channel build/channel_tt.png

trim-sweep:
	signoff sim signoff/notac.toml trim --corner tt

lsh-cross:
	signoff sim signoff/notac.toml lsh --corner slow_cold --at vdd=3.6 --samples 20

layout: $(BUILD)/layout/notac_core.gds

$(BUILD)/layout/notac_core.gds: layout/notac_core.py
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/notac_core.py
	test -f $@

# the drawn core and its subcells, as LVS compares them: each schematic of spice/ without its
# estimated wire loads (tools/lvs_netlist.py);
# notac_core's file also holds its subcells, so that it stands alone in either configuration
LVS_LEAVES := notac_tg notac_inv notac_ota
lvs-netlist: $(LVS_LEAVES:%=$(BUILD)/lvs/%.sp) $(BUILD)/lvs/notac_core.sp

$(BUILD)/lvs/notac_core.sp: $(LVS_LEAVES:%=spice/%.sp) spice/notac_core.sp tools/lvs_netlist.py
	mkdir -p $(BUILD)/lvs
	$(PYTHON) tools/lvs_netlist.py $@ $(LVS_LEAVES:%=spice/%.sp) spice/notac_core.sp

$(BUILD)/lvs/%.sp: spice/%.sp tools/lvs_netlist.py
	mkdir -p $(BUILD)/lvs
	$(PYTHON) tools/lvs_netlist.py $@ $<

flow:
	NUM_CORES=2 sh flow/run.sh

crossings:
	$(PYTHON) tools/crossings.py --fresh

signoff: cosim
	signoff run signoff/notac.toml

clean:
	rm -rf $(BUILD)
