# NOTAC: build and run targets. `make` builds everything that the benches need from source.
#   make cosim      the logic as a d_cosim library (Verilator through ngspice's vlnggen)
#   make rtl-test   the controller's own self-checking Icarus bench (timing, search, modes)
#   make logic      the logic's bench around the model and its reset test in Icarus (notac/logic.py:
#                   failures, checks, reset_unknowns; logs in build/logic)
#   make test       pytest of the Python product code
#   make channel    the whole channel at the typical corner (imb -50 fF), and its waveform plot
#   make trim-sweep every trim code and the half step (result in doc/results/)
#   make lsh-cross  the level shifter at ss, -40 C, DVDD 1.08 V, AVDD 3.6 V with mismatch (F4)
#   make lsh1-cross the single-output level shifter (notac_lsh1) at the same crossing (F4)
#   make crossings  each block bench at the crossings of the ranges (F5, fast-hot 3.0 V, passives
#                   against MOS, the skewed MOS corners for the OTA's benches), one run at a time
#                   (CROSS_J=N: N benches and base conditions at once); result in doc/results/crossings.md
#   make channel-crossing the channel deck at ss, -40 C, AVDD 3.6 V, DVDD 1.08 V, passives wcs, imb
#                   +-50 fF (tools/channel_crossing.py; CC_JOBS=2 runs both at once); result in
#                   doc/results/channel_crossing.md
#   make gain-n     the gain at N = 48 ... 384 over N = 24 on transistors at tt and fast_hot, input
#                   1/32 of full scale (tools/gain_n.py, outside CI; about 35 minutes of CPU a
#                   corner, GN_JOBS=2 runs both at once); result in doc/results/gain_n.md
#   make layout     the drawn core's GDS from its script (build/layout/notac_core.gds)
#   make layout-png the picture of the drawn core in doc/ (tools/plot_layout.py, committed)
#   make lvs-netlist the LVS netlists of the drawn core's cells (build/lvs/, tools/lvs_netlist.py)
#   make extracted  Magic's extraction of the drawn core (signoff extract) and the same with its
#                   parallel devices merged (tools/merge_extraction.py), which the channel's
#                   configuration simulates: build/extracted/notac_core_merged.spice
#   make flow       the logic through the kit's stock OpenROAD flow and OpenSTA at its slow and
#                   fast corners (flow/run.sh; outputs in build/flow, two threads)
#   make model      the real-number model (model/notac_model.sv) with the logic in Icarus
#   make model-bench the model bench at tt (parameters from block runs, the model against one
#                   transistor conversion; signoff sim ... model); copies its parameters to
#                   doc/results/model_params_tt.json
#   make sine       full-scale sine records on the model at each N, SNDR/SFDR/THD, with the
#                   parameters of MODEL_PARAMS (default doc/results/model_params_tt.json, written by
#                   a model bench run); result in doc/results/model_sine.md and .png
#   make noise-sweep the model's noise against N, same parameters (doc/results/model_noise.md, .png)
#   make signoff    signoff run signoff/notac.toml (the acceptance check)
#   make datasheet  the generated parts of doc/datasheet.md (row table at each corner, plot captions),
#                   its PNGs in doc/ and README's results table, from a sign-off run's output folders
#                   copied to build/datasheet/ (notac and notac_core of .ci/run, and the run's own
#                   signoff/ folder in build/datasheet/src/) and the crossing
#                   runs' build/crossings/results.json (tools/datasheet.py; DS_PARTIAL=--partial for a
#                   run that has not finished)
PYTHON ?= python3
BUILD := build
RTL := rtl/notac_ctrl.sv
COSIM := $(BUILD)/rtl/notac_ctrl_cosim.so

MODEL_TB := $(BUILD)/model/notac_model_tb

GN_CORNERS ?= tt,fast_hot
GN_JOBS ?= 2

.PHONY: gain-n logic model model-bench sine noise-sweep all cosim layout layout-png lvs-netlist extracted flow rtl-test test channel trim-sweep lsh-cross lsh1-cross crossings channel-crossing signoff datasheet clean

# everything the benches need: the logic's cosim library, the drawn core's GDS, LVS netlists and
# its merged extraction
all: cosim layout lvs-netlist extracted

cosim: $(COSIM)

$(COSIM): rtl/notac_ctrl_cosim.v $(RTL)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen -- --top-module notac_ctrl_cosim -Wall -Wno-DECLFILENAME \
	  ../../rtl/notac_ctrl_cosim.v ../../rtl/notac_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@

model: $(MODEL_TB)

$(MODEL_TB): model/notac_model.sv $(RTL) benches/model/notac_model_tb.sv
	mkdir -p $(BUILD)/model
	iverilog -g2012 -Wall -o $@ model/notac_model.sv $(RTL) benches/model/notac_model_tb.sv

MODEL_PARAMS ?= doc/results/model_params_tt.json
MODEL_RUN ?= $(shell $(PYTHON) -c "import json; print(json.load(open('$(MODEL_PARAMS)')).get('run', ''))" 2>/dev/null)

model-bench: cosim
	signoff sim signoff/notac.toml model --corner tt --out build/signoff/model_tt
	$(PYTHON) tools/model_params_copy.py build/signoff/model_tt/spec/model/tt/model_params.json \
	  doc/results/model_params_tt.json "model bench, tt (make model-bench)"

sine: $(MODEL_TB)
	$(PYTHON) tools/model_sine.py $(MODEL_PARAMS) doc/results/model_sine.md doc/results/model_sine.png "$(MODEL_RUN)"

noise-sweep: $(MODEL_TB)
	$(PYTHON) tools/model_noise_sweep.py $(MODEL_PARAMS) doc/results/model_noise.md doc/results/model_noise.png "$(MODEL_RUN)"

rtl-test:
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -Wall -o $(BUILD)/tb/notac_ctrl_tb rtl/notac_ctrl.sv tests/rtl/notac_ctrl_tb.sv
	cd $(BUILD)/tb && vvp -n notac_ctrl_tb | tee notac_ctrl_tb.log
	grep -q "^rtl: [0-9]* passed, 0 failed" $(BUILD)/tb/notac_ctrl_tb.log

logic:
	$(PYTHON) -m notac.logic $(BUILD)/logic

test:
	$(PYTHON) -m pytest tests -q

gain-n: all
	$(PYTHON) tools/gain_n.py --corner $(GN_CORNERS) -j $(GN_JOBS)

channel: all
	signoff sim signoff/notac.toml channel --corner tt --at imb_ff=-50 --samples 0
	$(PYTHON) tools/plot_channel.py build/signoff/notac.sim.channel/spec/channel build/channel_tt.png

trim-sweep:
	signoff sim signoff/notac.toml trim --corner tt

lsh-cross:
	signoff sim signoff/notac.toml lsh --corner slow_cold --at vdd=3.6 --samples 20

lsh1-cross:
	signoff sim signoff/notac.toml lsh1 --corner slow_cold --at vdd=3.6 --samples 20

layout: $(BUILD)/layout/notac_core.gds

$(BUILD)/layout/notac_core.gds: layout/notac_core.py
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/notac_core.py
	test -f $@

# doc/notac_core_layout.png is generated by this target (KLayout, the kit's layer colours)
layout-png: $(BUILD)/layout/notac_core.gds
	$(PYTHON_EXE) tools/plot_layout.py $< doc/notac_core_layout.png 700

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

# the drawn core as the channel's configuration simulates it: Magic's flat extraction (a device a
# finger), its parallel fingers merged into one device each and its shorted dummy MIMs dropped
# (tools/merge_extraction.py). Extracted with the core's own configuration, which takes Magic's
# netlist as it is; both configurations give the same file.
extracted: $(BUILD)/extracted/notac_core_merged.spice

$(BUILD)/extracted/notac_core_merged.spice: $(BUILD)/layout/notac_core.gds $(BUILD)/lvs/notac_core.sp \
  tools/merge_extraction.py
	signoff extract signoff/notac_core.toml notac_core
	$(PYTHON) tools/merge_extraction.py $(BUILD)/extracted/notac_core.spice $@ notac_core

flow:
	NUM_CORES=2 sh flow/run.sh

CROSS_J ?= 1
crossings:
	$(PYTHON) tools/crossings.py --fresh -j $(CROSS_J)

CC_JOBS ?= 1
channel-crossing: all
	$(PYTHON) tools/channel_crossing.py -j $(CC_JOBS)

signoff: all
	signoff run signoff/notac.toml

DS_RUN ?= $(BUILD)/datasheet/notac
DS_CORE ?= $(BUILD)/datasheet/notac_core
DS_CROSSINGS ?= $(BUILD)/crossings/results.json
DS_NAME ?= sign-off run of the committed decks on a clean clone, 2026-12-23
DS_SRC ?= $(BUILD)/datasheet/src
DS_PARTIAL ?=
datasheet:
	$(PYTHON) tools/datasheet.py $(DS_PARTIAL) --run $(DS_RUN) --core $(DS_CORE) --root $(DS_SRC) \
	  --crossings $(DS_CROSSINGS) --name "$(DS_NAME)"

clean:
	rm -rf $(BUILD)
