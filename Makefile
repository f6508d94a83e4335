# ==== Makefile ====================================================================================
# build, layout and sign-off targets of sadc
# ==================================================================================================

PDK_ROOT ?= /opt/pdk
ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD    := $(ROOT)/build
# the Python that builds the project's environment; every Python step runs in the environment
BASE_PYTHON ?= python3
VENV        := $(BUILD)/venv
PYTHON      := $(VENV)/bin/python

.PHONY: all
all: main

# ---- Python environment --------------------------------------------------------------------------
# build/venv from requirements.txt, remade when that file changes. The signoff configurations name
# build/venv/bin/python in their post scripts and command benches.
.PHONY: venv
venv: $(VENV)/installed

$(VENV)/installed: $(ROOT)/requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r $(ROOT)/requirements.txt
	touch $@

# ---- logic ---------------------------------------------------------------------------------------
LOGIC_RTL   := $(ROOT)/rtl/sadc_logic.sv
COSIM_RTL   := $(ROOT)/rtl/sadc_logic_cosim.sv
LOGIC_BUILD := $(BUILD)/logic
LOGIC_SO    := $(LOGIC_BUILD)/sadc_logic_cosim.so
HD_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# power-gating and probe cells, which the kit's stock flow does not place either
HD_DONT_USE := -dont_use *lpflow* -dont_use *probe*

.PHONY: logic synth-check logic-clean flow
logic: $(LOGIC_SO)

# vlnggen names its output after the first argument ending in .v, so the wrapper is linked under
# that name (Verilator parses every file as SystemVerilog). It refuses to run where an inputs.h
# lies, so the folder is emptied first.
$(LOGIC_SO): $(LOGIC_RTL) $(COSIM_RTL)
	rm -rf $(LOGIC_BUILD)
	mkdir -p $(LOGIC_BUILD)
	ln -s $(COSIM_RTL) $(LOGIC_BUILD)/sadc_logic_cosim.v
	cd $(LOGIC_BUILD) && ngspice vlnggen -- -Wall --top-module sadc_logic_cosim \
	    sadc_logic_cosim.v $(LOGIC_RTL) > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	@# ngspice's scripts exit 0 on their own errors: check the library and the port order
	@test -f $@ || { tail -20 $(LOGIC_BUILD)/vlnggen.log; echo "logic: no $@"; exit 1; }
	@if grep -q -- "-march" $(LOGIC_BUILD)/vlnggen.log $(LOGIC_BUILD)/sadc_logic_cosim_obj_dir/*.mk; then \
	    echo "logic: a -march flag reached the build"; rm -f $@; exit 1; fi
	@printf '%s\n' 'VL_DATA(8,i_vec,4,0)' > $(LOGIC_BUILD)/inputs.expected
	@printf '%s\n' 'VL_DATA(16,o_dig,12,0)' 'VL_DATA(,o_ana,22,0)' > $(LOGIC_BUILD)/outputs.expected
	@grep '^VL_DATA' $(LOGIC_BUILD)/sadc_logic_cosim_obj_dir/inputs.h | diff - $(LOGIC_BUILD)/inputs.expected \
	    || { echo "logic: d_cosim input order differs from rtl/sadc_logic_cosim.sv"; rm -f $@; exit 1; }
	@grep '^VL_DATA' $(LOGIC_BUILD)/sadc_logic_cosim_obj_dir/outputs.h | diff - $(LOGIC_BUILD)/outputs.expected \
	    || { echo "logic: d_cosim output order differs from rtl/sadc_logic_cosim.sv"; rm -f $@; exit 1; }
	@echo "logic: built $@"

synth-check: $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)/synth
	yosys -q -l $(LOGIC_BUILD)/synth/yosys.log -p "read_slang $(LOGIC_RTL); synth -top sadc_logic; \
	    dfflibmap -liberty $(HD_LIB) $(HD_DONT_USE); abc -liberty $(HD_LIB) $(HD_DONT_USE); opt_clean; \
	    tee -q -o $(LOGIC_BUILD)/synth/stat.txt stat -liberty $(HD_LIB); \
	    write_verilog -noattr $(LOGIC_BUILD)/synth/sadc_logic.v"
	@cells=$$(awk '$$NF ~ /^sky130_fd_sc_hd__/ {n += $$1} END {print n + 0}' $(LOGIC_BUILD)/synth/stat.txt); \
	latches=$$(awk '$$NF ~ /^sky130_fd_sc_hd__(dl|sdl|lpflow_inputisolatch)/ {n += $$1} END {print n + 0}' $(LOGIC_BUILD)/synth/stat.txt); \
	gates=$$(awk '$$NF ~ /^sky130_fd_sc_hd__dlxtn_/ {n += $$1} END {print n + 0}' $(LOGIC_BUILD)/synth/stat.txt); \
	unmapped=$$(awk '$$NF ~ /^\$$/ {n += $$1} END {print n + 0}' $(LOGIC_BUILD)/synth/stat.txt); \
	area=$$(awk '/Chip area for module/ {print $$NF}' $(LOGIC_BUILD)/synth/stat.txt); \
	echo "synth_cells = $$cells"; echo "synth_area_um2 = $$area"; echo "synth_latches = $$latches"; \
	echo "synth_unmapped = $$unmapped"; \
	test "$$unmapped" = 0 || { echo "synth-check: cells left unmapped"; exit 1; }; \
	test "$$latches" = 1 -a "$$gates" = 1 || { echo "synth-check: latches other than the clock gate"; exit 1; }

logic-clean:
	rm -rf $(LOGIC_BUILD)

# The stock OpenROAD flow in build/flow/, with its timing and power; FLOW_PERIOD_NS=31.25 runs the
# 2 MS/s clock.
FLOW_PERIOD_NS ?= 62.5
flow: $(LOGIC_RTL) venv
	cd $(ROOT) && flow/run.sh $(FLOW_PERIOD_NS)

# ---- layout --------------------------------------------------------------------------------------
# The array's and the sampler's GDS are written before any bench: the converter's rows simulate
# their extraction.
.PHONY: layout
layout: venv
	cd $(ROOT) && $(PYTHON) layout/sadc_cdac.py
	cd $(ROOT) && $(PYTHON) layout/sadc_sample.py

main signoff-run: layout

# the datasheet's pictures of the drawn blocks, committed with their generator
.PHONY: layout-png
layout-png: layout
	cd $(ROOT) && $${PYTHON_EXE:?the Python with the klayout module} layout/block_png.py sadc_cdac
	cd $(ROOT) && $${PYTHON_EXE:?the Python with the klayout module} layout/block_png.py sadc_sample

# ---- converter -----------------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard $(ROOT)/signoff/*.toml))

.PHONY: main test pytest signoff-run
main: logic venv
	cd $(ROOT) && signoff sim signoff/sadc.toml dc --corner tt_1v80_27C --samples 0

pytest: venv
	cd $(ROOT) && $(PYTHON) -m pytest -q tests

# Every configuration runs whole. The open items are printed whatever the verdicts, and a failed
# run fails the target.
signoff-run: logic venv
	@cd $(ROOT) && status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $${config#$(ROOT)/}"; \
	    signoff run $${config#$(ROOT)/} || status=1; \
	done; \
	echo "== signoff/pending: every row, cell and fault not met or not built yet"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff-run

# model sweep: 100 mismatch draws at each corner, outside CI; each corner's log is
# build/sweep/CORNER.log and its runs and row table are in build/sweep/CORNER/
SWEEP_CORNERS ?= tt_1v80_27C ss_1v62_m40C ff_1v98_85C
SWEEP_DRAWS   ?= 100
SWEEP_JOBS    ?= 2

.PHONY: sweep
sweep: layout venv
	@mkdir -p $(BUILD)/sweep
	@status=0; for corner in $(SWEEP_CORNERS); do \
	    echo "== model sweep at $$corner, $(SWEEP_DRAWS) draws"; \
	    ( cd $(ROOT) && signoff sim -j $(SWEEP_JOBS) --out build/sweep/$$corner signoff/sadc.toml model \
	        --corner $$corner --samples $(SWEEP_DRAWS) ) > $(BUILD)/sweep/$$corner.log 2>&1 || status=1; \
	    cat $(BUILD)/sweep/$$corner.log; \
	done; exit $$status

# ---- datasheet curves ----------------------------------------------------------------------------
# The runs behind the datasheet's plots, outside CI: dc and testmode at the three corners, the model
# over ten draws a corner (the sndr row's), then doc/plots.py writes doc/img/sadc_*.png from them.
# signoff sim exits 1 when any row it runs misses; the plots need the runs, not the verdict,
# so its status is ignored here and doc/plots.py fails on any missing run or figure.
PLOT_CORNERS := tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C

.PHONY: plots
plots: layout logic venv
	-cd $(ROOT) && signoff sim -j 3 --out build/plots/dc signoff/sadc.toml dc --corner $(PLOT_CORNERS) --samples 0
	-cd $(ROOT) && signoff sim -j 3 --out build/plots/testmode signoff/sadc.toml testmode \
	    --corner $(PLOT_CORNERS) --samples 0
	-cd $(ROOT) && signoff sim -j 4 --out build/plots/model signoff/sadc.toml model --corner $(PLOT_CORNERS) \
	    --samples 10
	cd $(ROOT) && $(PYTHON) doc/plots.py --runs build/plots --out doc/img

# ---- transistor tones ----------------------------------------------------------------------------
# The whole converter on 64 frames of a -1 dBFS tone near fs/2 and of a slow one, at the three
# corners, each run beside the model on the same sampled inputs (tone/tone.toml), outside CI: 51 to
# 65 minutes of one core a run at reltol 1e-5 with up to four side by side. The table is
# build/tone/spec/table.md and the runs' records are build/tone/spec/tone_*/CORNER/tone_record.csv.
TONE_JOBS ?= 6

.PHONY: tone
tone: layout logic venv
	cd $(ROOT) && signoff sim -j $(TONE_JOBS) --out build/tone tone/tone.toml tone_high tone_low \
	    --corner $(PLOT_CORNERS) --samples 0

# ---- input as a column sees it --------------------------------------------------------------------
# The input bench at the three corners over a sweep of the source resistance, outside CI, and the
# datasheet's input figures from it (sampling capacitance, charge and peak current of a full-scale
# move, kickback, the largest source that holds within 0.25 LSB of the 200 ohm value, and the largest
# whose samples after a far and after a near frame agree within 0.25 LSB).
INPUT_OHMS ?= 200,300,400,500,600,800,1000,2000,3000,4000,5000,6000,8000

.PHONY: input
input: layout venv
	-cd $(ROOT) && signoff sim -j 6 --out build/input signoff/sadc.toml input --corner $(PLOT_CORNERS) \
	    --samples 0 --at rsrc=$(INPUT_OHMS)
	cd $(ROOT) && $(PYTHON) benches/input_sweep.py build/input/spec/input

# ---- crossings -----------------------------------------------------------------------------------
# Each block's shortest benches at the crossings of crossings/crossings.toml, outside CI, two
# simulations at a time: `make crossings` runs every block, `make crossings-block BLOCK=sadc_comp`
# one. Each block's log is build/crossings/BLOCK.log; its runs and row table are in
# build/crossings/BLOCK/.
CROSS_CONFIG  := crossings/crossings.toml
CROSS_CORNERS := ss_1v62_m40C_vdrv_1v98 ff_1v62_85C tt_1v80_27C_rc_high tt_1v80_27C_rc_low \
                 ff_1v98_85C_vddl_1v62 ss_1v62_m40C_vddl_1v98 ss_1v62_85C
CROSS_BLOCKS  := sadc_comp sadc_plate_drv sadc_inject sadc_sample logic_io

# benches and crossings of each block
CROSS_BENCHES_sadc_comp      := cmp_decide cmp_noise
CROSS_BENCHES_sadc_plate_drv := plate_settle race_plate
CROSS_BENCHES_sadc_inject    := race_inject
CROSS_BENCHES_sadc_sample    := sample_ron sample_tone sample_body sample_memory
CROSS_BENCHES_logic_io       := logic_demo
CROSS_CORNERS_sadc_comp      := $(CROSS_CORNERS)
CROSS_CORNERS_sadc_plate_drv := $(CROSS_CORNERS)
CROSS_CORNERS_sadc_inject    := $(CROSS_CORNERS)
CROSS_CORNERS_sadc_sample    := $(CROSS_CORNERS) sf_1v62_m40C fs_1v62_m40C
CROSS_CORNERS_logic_io       := $(CROSS_CORNERS)

# signoff takes the corners as one list with commas
cross_empty :=
cross_space := $(cross_empty) $(cross_empty)
cross_comma := ,
cross_list   = $(subst $(cross_space),$(cross_comma),$(strip $(1)))

.PHONY: crossings crossings-block
crossings: layout logic venv
	@status=0; for block in $(CROSS_BLOCKS); do \
	    $(MAKE) --no-print-directory crossings-block BLOCK=$$block || status=1; \
	done; exit $$status

# the row table is build/crossings/BLOCK/spec/table.md, each run's log under spec/BENCH/CORNER/
crossings-block: layout logic venv
	@test -n "$(CROSS_BENCHES_$(BLOCK))" \
	    || { echo "crossings: no block '$(BLOCK)' (one of $(CROSS_BLOCKS))"; exit 1; }
	@echo "== crossings of $(BLOCK): $(CROSS_BENCHES_$(BLOCK))"
	@mkdir -p $(BUILD)/crossings
	cd $(ROOT) && signoff sim -j 2 --out build/crossings/$(BLOCK) $(CROSS_CONFIG) \
	    $(CROSS_BENCHES_$(BLOCK)) --corner $(call cross_list,$(CROSS_CORNERS_$(BLOCK))) --samples 0 \
	    > build/crossings/$(BLOCK).log 2>&1; \
	    status=$$?; cat build/crossings/$(BLOCK).log; exit $$status
