# dulcet-echo

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3

# OpenROAD's scripts and signoff read these from the environment.
export PDK_ROOT FLOW_HOME
KIT := $(PDK_ROOT)/sky130A
LIBERTY := $(KIT)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

LEAVES := vga_bias vga_input vga_gain_cell_p vga_gain_cell_n vga_output
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CTRL := build/ctrl/dulcet_ctrl.spice
CONFIG := signoff/dulcet_echo.toml

CORNER ?= tt
GAIN ?= 40
CORNERS := tt ss ff

.PHONY: all build kit check-corner check-gain sim corners wake wake-mismatch coarse-steps coarse-step-gains crossings loop-crossings \
	layout extract pex-sim pictures test check own-tests rtl-test clean

all: build

# KIT CHECK
kit:
	@test -d $(KIT)/libs.tech/combined || { echo "error: no sky130A kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -f $(LIBERTY) || { echo "error: missing $(LIBERTY)"; exit 1; }
	@test -d $(FLOW_HOME)/platforms/sky130hd || { echo "error: no sky130hd platform under FLOW_HOME=$(FLOW_HOME)"; exit 1; }

build: kit $(NETLISTS) $(CTRL)

# LEAF NETLISTS
build/xschem/%.spice: xschem/%.sch | kit
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit for $*"; exit 1; }

# SEQUENCER
build/ctrl/dulcet_ctrl.v: rtl/dulcet_ctrl.sv syn/kit_cells.sv syn/dulcet_ctrl.tcl | kit
	@mkdir -p build/ctrl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) NETLIST=$@ yosys -q -l build/ctrl/yosys.log -c syn/dulcet_ctrl.tcl

build/ctrl/dulcet_ctrl.cdl: build/ctrl/dulcet_ctrl.v syn/write_spice.tcl
	LIBERTY=$(LIBERTY) NETLIST=$< CDL=$@ openroad -no_init -exit syn/write_spice.tcl >build/ctrl/openroad.log 2>&1 || { tail build/ctrl/openroad.log; exit 1; }

# Each net of the sequencer gets an estimate of its routed wire; signoff extracts the kit's cells that it
# uses from their layouts (the configuration's [[cell]] entries).
$(CTRL): build/ctrl/dulcet_ctrl.cdl syn/cdl_to_spice.py
	$(PYTHON) syn/cdl_to_spice.py $< $(KIT_CELLS) $(LIBERTY) $(FLOW_HOME)/platforms/sky130hd/setRC.tcl $@

# DESIGN RUNS
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)"; exit 1;; esac

check-gain:
	@case "$(GAIN)" in ''|*[!0-9]*) echo "error: GAIN=$(GAIN) is not a code from 0 to 40"; exit 1;; esac
	@test $(GAIN) -le 40 || { echo "error: GAIN=$(GAIN) is not a code from 0 to 40"; exit 1; }

sim: check-corner check-gain build
	signoff sim sim/dulcet_echo_sim.toml small_signal --corner $(CORNER) --at code=$(GAIN)
	signoff sim sim/dulcet_echo_sim.toml transient --corner $(CORNER) --at code=$(GAIN)

corners: build
	signoff run $(CONFIG) --only spec

wake: build
	signoff sim $(CONFIG) wake

# DRAWN CORE
# The two gain cells are drawn by a script, checked and extracted by signoff with capacitance only.
DRAWN := vga_gain_cell_p vga_gain_cell_n
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc,lvs || exit 1; done

build/layout/%.gds: build/xschem/%.spice layout/draw_cells.py layout/floorplans.py
	$(PYTHON) layout/draw_cells.py $*

extract: $(LAYOUTS)
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# The models configuration names the drawn cells' layouts, so its gain bench runs the extracted core.
pex-sim: extract
	signoff sim $(CONFIG) gain --corner tt,ss,ff
	signoff sim $(CONFIG) func --corner $(CORNER)

pictures: $(LAYOUTS)
	@for cell in $(DRAWN); do $(PYTHON) layout/render_png.py build/layout/$$cell.gds doc/$$cell.png --size 600 || exit 1; done

# RECORDED RUNS
# Too long for CI; each writes its table to doc/runs with the command and commit.
RUNS := runs/dulcet_echo_runs.toml
# The corners, steps, mismatch samples and cores of the recorded runs; a record names the command
# that made it.
RUN_CORNERS ?= tt,ss,ff
RUN_STEPS ?= 1,2,3
RUN_SAMPLES ?= 12
RUN_JOBS ?= 4

wake-mismatch: build
	signoff sim $(RUNS) wake --corner $(RUN_CORNERS) --samples 12 --at code=20,40 -j $(RUN_JOBS) --out build/runs/wake_mismatch || true
	$(PYTHON) runs/record.py build/runs/wake_mismatch doc/runs/wake_mismatch.md --command "make wake-mismatch RUN_CORNERS=$(RUN_CORNERS)" \
		--title "Wake-up with 12 mismatch samples, codes 20 and 40"

coarse-steps: build
	signoff sim $(RUNS) coarse_step_long --corner $(RUN_CORNERS) --samples $(RUN_SAMPLES) --at step=$(RUN_STEPS) --at tstop=3.1e-6 \
		-j $(RUN_JOBS) --out build/runs/coarse_steps || true
	$(PYTHON) runs/record.py build/runs/coarse_steps doc/runs/coarse_steps.md \
		--command "make coarse-steps RUN_CORNERS=$(RUN_CORNERS) RUN_STEPS=$(RUN_STEPS) RUN_SAMPLES=$(RUN_SAMPLES)" \
		--title "Coarse steps 35 to 36, 17 to 18 and 5 to 6, $(RUN_SAMPLES) mismatch samples"

coarse-step-gains: build $(LAYOUTS)
	signoff sim $(RUNS) coarse_step_cells --corner $(RUN_CORNERS) -j $(RUN_JOBS) --out build/runs/coarse_step_gains || true
	$(PYTHON) runs/record.py build/runs/coarse_step_gains doc/runs/coarse_step_gains.md \
		--command "make coarse-step-gains RUN_CORNERS=$(RUN_CORNERS)" \
		--title "Coarse steps from 29 to 30 and from 5 to 6, cells extracted"

# Each block's shortest bench at the crossings of the specification's ranges.
CROSSINGS := ss_hv,ff_lv,ss_lrc,ff_hrc
CROSSING_BENCHES := input_stage gain_cell_p gain_cell_n output_stage loop_bias startup

crossings: build
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim $(RUNS) $$bench --corner $(CROSSINGS) -j $(RUN_JOBS) --out build/runs/crossings/$$bench || true; \
	done
	$(PYTHON) runs/record.py $(CROSSING_BENCHES:%=build/runs/crossings/%) doc/runs/crossings.md --command "make crossings" \
		--title "Block benches at the crossings of supply, temperature, process and passives"

# The input stage's feedback loop at every crossing, and fast and cold with low passives at both supply ends.
loop-crossings: build $(LAYOUTS)
	signoff sim $(RUNS) loop_vi --corner $(CROSSINGS),ff_cold_hv,ff_cold_lv -j $(RUN_JOBS) --out build/runs/loop_crossings || true
	$(PYTHON) runs/record.py build/runs/loop_crossings doc/runs/loop_crossings.md --command "make loop-crossings" \
		--title "Input stage feedback loop at the crossings, gain cells extracted"

# The sequencer's testbench alone; signoff runs the same script as its logic bench.
rtl-test:
	sh tests/logic_figures.sh
	@grep -q '^PASS' build/rtl/ctrl_tb.log || { echo "error: the sequencer's testbench failed, see build/rtl/ctrl_tb.log"; exit 1; }

# STOCK FLOW
# The sequencer through ORFS on sky130hd into build/flow, timed at the slow and fast corners. signoff runs the same
# script as its flow bench.
.PHONY: flow
flow: kit
	$(PYTHON) flow/run_flow.py --out build/flow

test:
	.ci/run

# Build from source, sign off every configuration, run the project's own tests, print what is open.
check: build $(LAYOUTS)
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory own-tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

own-tests:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

clean:
	rm -rf build

# REAL-NUMBER MODEL
# The model bench simulates its blocks at one corner, writes the model's parameters there and holds
# the model against the whole macro at 10 MHz. Each target empties its own output first, so a table
# left by an earlier run is never printed.
.PHONY: model-check model-params sweep-all
MODEL_OUT ?= build/model
SWEEP_OUT ?= build/runs/sweep_all

model-check: check-corner build $(LAYOUTS)
	rm -rf $(MODEL_OUT)/$(CORNER)
	@status=0; \
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(MODEL_OUT)/$(CORNER) || status=1; \
	table=$(MODEL_OUT)/$(CORNER)/spec/model/$(CORNER)/codes.md; \
	if [ -f $$table ]; then echo "Gain at 10 MHz, corner $(CORNER)"; cat $$table; \
	else echo "error: the model bench wrote no table, see $(MODEL_OUT)/$(CORNER)/spec/model/$(CORNER)/command.log"; status=1; fi; \
	exit $$status

# The nominal parameter file of the model's own tests and of the logic bench, which run without ngspice.
model-params: build $(LAYOUTS)
	rm -rf $(MODEL_OUT)/params
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_OUT)/params || true
	@test -f $(MODEL_OUT)/params/spec/model/tt/model_params.txt || { echo "error: the model bench wrote no parameters"; exit 1; }
	{ echo "# Generated by make model-params from the model bench at tt (signoff sim $(CONFIG) model --corner tt --samples 0)"; \
	  grep -v '^#' $(MODEL_OUT)/params/spec/model/tt/model_params.txt; } > tests/cases/model_params_nominal.txt

# Every code on the model at each corner, with that corner's parameters; recorded, failures too.
sweep-all: build $(LAYOUTS)
	rm -rf $(SWEEP_OUT)
	signoff sim $(CONFIG) model --corner tt,ss,ff --samples 0 -j $(RUN_JOBS) --out $(SWEEP_OUT) || true
	$(PYTHON) benches/model/sweep_record.py $(SWEEP_OUT) doc/runs/sweep_all.md \
		--command "make sweep-all RUN_JOBS=$(RUN_JOBS) SWEEP_OUT=$(SWEEP_OUT)"

# DATASHEET CURVES AND PLOTS
# The curves are transistor runs at tt, recorded in doc/runs/curves.md. The plots are drawn from the
# recorded tables alone. CI_TABLE, when given, is signoff's spec/table.md of a run and CI_RUN names
# that run in the datasheet's table of rows.
.PHONY: curves plots
CURVES_OUT ?= build/runs/curves
CURVE_JOBS ?= 2

curves: build $(LAYOUTS)
	rm -rf $(CURVES_OUT)
	signoff sim $(RUNS) curve_gain curve_noise curve_hd3 wake --corner tt --samples 0 -j $(CURVE_JOBS) \
		--out $(CURVES_OUT) || true
	$(PYTHON) doc/make_plots.py record $(CURVES_OUT) doc/runs/curves.md \
		--command "make curves CURVE_JOBS=$(CURVE_JOBS) CURVES_OUT=$(CURVES_OUT)"

plots:
	$(PYTHON) doc/make_plots.py plots
	$(PYTHON) doc/make_plots.py wakeup rtl/dulcet_ctrl.sv doc/datasheet.md
	@if [ -n "$(CI_TABLE)" ]; then \
		test -n "$(CI_RUN)" || { echo "error: CI_TABLE needs CI_RUN, the run's name in the datasheet"; exit 1; }; \
		echo "$(PYTHON) doc/make_plots.py rows $(CI_TABLE) doc/datasheet.md --run \"$(CI_RUN)\""; \
		$(PYTHON) doc/make_plots.py rows $(CI_TABLE) doc/datasheet.md --run "$(CI_RUN)"; \
	fi
