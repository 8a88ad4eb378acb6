SIGNOFF  ?= signoff
CONFIG   := signoff/roustat.toml
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN    := ota cint dac comparator bias
GDS      := $(DRAWN:%=build/layout/%.gds)
CONFIGS  := $(CONFIG) $(DRAWN:%=signoff/%.toml) signoff/roustat_core.toml
IVERILOG ?= iverilog
VVP      ?= vvp

SEQ_RTL := rtl/roustat_seq.sv

# Every configuration runs even after one fails, and the recipe then fails.
signoff_each = @status=0; for config in $(1); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# The whole converter's configuration runs beside the others, which follow one another on one
# job, so that the block configurations' serial checks fill the cores that the converter's long
# runs leave free. Each run's output is printed whole once both streams end.
SIGNOFF_LOGS := build/signoff_logs
signoff_streams = @mkdir -p $(SIGNOFF_LOGS); status=0; \
	$(SIGNOFF) run $(CONFIG) > $(SIGNOFF_LOGS)/roustat.log 2>&1 & converter=$$!; \
	for config in $(filter-out $(CONFIG),$(1)); do \
		$(SIGNOFF) run -j 1 $$config > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$converter || status=1; \
	for config in $(1); do cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; done; \
	exit $$status
SEQ_VVP := build/rtl/roustat_seq.vvp

.PHONY: all rtl gds layout typ test tcltest signoff seq-reset crossings pm-methods power-netlist dac-merged bias-merged core core-merged coupling model sweep frame1024 clean

all: rtl

# SEQUENCER FOR D_COSIM
rtl: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(SEQ_RTL)

# DRAWN BLOCKS
gds: $(GDS)

# Magic exits 0 after an error in a script, so a layout counts as built only when its GDS
# has been written anew.
build/layout/%.gds: layout/%.tcl
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	@test -s $@ || (grep -i "error" build/layout/$*.log | grep -v "out-of-date timestamp" | tail -5; echo "$< wrote no $@" >&2; exit 1)

$(GDS): | build/layout

build/layout/dac.gds build/layout/bias.gds build/layout/comparator.gds: layout/draw.tcl

build/layout/comparator.gds build/layout/roustat_core.gds: layout/check.tcl

build/layout:
	mkdir -p $@

# MERGED DAC NETLIST
# Magic's netlist of the DAC keeps every drawn finger and dummy. The merged one, which
# the dac cell's extracted key names, drops the dummies and joins parallel fingers with
# m and mult. An empty dac_extracted makes signoff write Magic's own netlist to merge.
DAC_MERGED := build/extracted/dac_merged.spice

dac-merged: $(DAC_MERGED)

$(DAC_MERGED): build/layout/dac.gds circuits/dac.spice signoff/dac.toml scripts/merge_extracted.tcl
	$(SIGNOFF) extract -D dac_extracted= --out build/extracted/log signoff/dac.toml dac
	tclsh scripts/merge_extracted.tcl build/extracted/dac.spice $@ vdd vss

# MERGED BIAS NETLIST
# The same merge for the bias mirror, whose two units of each mirror are one stack
# with m and mult in the schematic.
BIAS_MERGED := build/extracted/bias_merged.spice

bias-merged: $(BIAS_MERGED)

$(BIAS_MERGED): build/layout/bias.gds circuits/bias.spice signoff/bias.toml scripts/merge_extracted.tcl
	$(SIGNOFF) extract -D bias_extracted= --out build/extracted/log signoff/bias.toml bias
	tclsh scripts/merge_extracted.tcl build/extracted/bias.spice $@ vdd vss

MERGED := $(DAC_MERGED) $(BIAS_MERGED)

# ANALOG CORE AS ONE MACRO
# The macro's script reads the five blocks' GDS and writes the macro's GDS and LEF.
# Its merged netlist is made as the DAC's is, from Magic's flat netlist of the whole core.
CORE_GDS    := build/layout/roustat_core.gds
CORE_LEF    := build/layout/roustat_core.lef
CORE_FLAT   := build/extracted/roustat_core.spice
CORE_MERGED := build/extracted/roustat_core_merged.spice
CORE_SCHEMATICS := circuits/roustat_core.spice $(DRAWN:%=circuits/%.spice)

core: $(CORE_GDS) $(CORE_LEF)

$(CORE_GDS): $(GDS) | build/layout

$(CORE_LEF): $(CORE_GDS)
	@test -s $@ -a ! $@ -ot $< || (echo "layout/roustat_core.tcl wrote no $@" >&2; exit 1)

core-merged: $(CORE_MERGED)

$(CORE_FLAT): $(CORE_GDS) $(CORE_SCHEMATICS) signoff/roustat_core.toml
	$(SIGNOFF) extract -D roustat_core_extracted= --out build/extracted/roustat_core_log signoff/roustat_core.toml roustat_core

$(CORE_MERGED): $(CORE_FLAT) scripts/merge_extracted.tcl
	tclsh scripts/merge_extracted.tcl $(CORE_FLAT) $@ vdd vss

# Every deck that includes roustat_core simulates the macro, so the macro joins the merged netlists.
MERGED += $(CORE_MERGED) $(CORE_LEF)

# Capacitance from every drive net to WE, VOUT and the DAC's common nodes, from the flat
# extraction, and the macro's plot for the datasheet
coupling: $(CORE_FLAT) scripts/coupling.tcl
	tclsh scripts/coupling.tcl $(CORE_FLAT) > build/extracted/coupling.md
	mv build/extracted/coupling.md doc/coupling.md

doc/plots/roustat_core.png: $(CORE_GDS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $(CORE_GDS) $@

# DRC, LVS, extraction and each drawn block's own row
layout: gds rtl $(MERGED)
	$(call signoff_each,$(DRAWN:%=signoff/%.toml) signoff/roustat_core.toml)

# TYPICAL CONVERSION
typ: rtl gds $(MERGED)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

# CROSSINGS
# Each block bench and the short whole-circuit benches at the corners that pair supply,
# temperature and passives apart from the process, then conv9 at reltol 1e-4. About 25
# minutes on 8 cores. The figures are collected into doc/crossings.md.
CROSSING_CORNERS := ss_0c_1v62_rclow,ff_70c_1v62_rchigh,sf_0c_1v62,fs_70c_1v62
CROSSING_BENCHES := ota_block integrator_block dac_block comparator_block bias_block pm noise mismatch zero startup conv9

crossings: rtl gds $(MERGED)
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings
	$(SIGNOFF) sim benches/crossings.toml conv9 --corner ss_cold,ff_hot --at conv_reltol=1e-4 --out build/reltol
	tclsh scripts/crossings_table.tcl build/crossings build/reltol > doc/crossings.md

# PHASE MARGIN METHODS
# The leaves' Middlebrook loop gain beside the macro's closed-loop method, at the three
# corners, for doc/pm_methods.md. About a minute on two cores.
PM_METHODS_OUT     := build/pm_methods
PM_METHODS_CORNERS := tt,ss_cold,ff_hot

pm-methods: gds $(MERGED)
	@mkdir -p $(PM_METHODS_OUT)
	@commit=$$(git rev-parse --short HEAD); \
	if [ -n "$$(git --no-optional-locks status --porcelain --untracked-files=no | head -1)" ]; then \
		echo "at commit $$commit with uncommitted changes"; else echo "at commit $$commit"; fi \
		> $(PM_METHODS_OUT)/commit.txt
	$(SIGNOFF) sim benches/pm_methods.toml pm pm_vref --corner $(PM_METHODS_CORNERS) \
		-j 2 --out $(PM_METHODS_OUT)/sim
	tclsh scripts/pm_methods.tcl $(PM_METHODS_OUT)/sim "$$(cat $(PM_METHODS_OUT)/commit.txt)" \
		doc/pm_methods.md $(PM_METHODS_CORNERS)

# 1,024-CYCLE FRAMES
# The 10-bit code's frame on the extracted core at ff_hot, at +9 nA and at -9 nA, side by
# side with the characterisation of the same corner, then the model at the same currents
# with the characterised and with the nominal parameters. About half an hour on three
# cores. The record goes to doc/frame1024.md.
FRAME_CORNER := ff_hot
FRAME_OUT    := build/frame1024

frame1024: rtl gds $(MERGED)
	@rm -rf $(FRAME_OUT)
	@mkdir -p $(FRAME_OUT)
	@git rev-parse --short HEAD > $(FRAME_OUT)/commit.txt
	@git status --porcelain --untracked-files=no | grep -q . && echo "with uncommitted changes" >> $(FRAME_OUT)/commit.txt || true
	$(SIGNOFF) sim benches/frame1024.toml frame1024_pos frame1024_neg model_params --corner $(FRAME_CORNER) --out $(FRAME_OUT)/sim
	tclsh scripts/model.tcl frame1024 $(FRAME_OUT)/sim $(FRAME_CORNER) \
		$(FRAME_OUT)/sim/spec/model_params/$(FRAME_CORNER)/roustat_params.svh model/nominal_params.svh \
		"$$(paste -sd' ' $(FRAME_OUT)/commit.txt)" > $(FRAME_OUT)/frame1024.md
	mv $(FRAME_OUT)/frame1024.md doc/frame1024.md

# ICARUS RESET TEST
seq-reset: build/seq/reset_tb.vvp
	$(VVP) -n build/seq/reset_tb.vvp

build/seq/reset_tb.vvp: $(SEQ_RTL) benches/seq/reset_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(SEQ_RTL) benches/seq/reset_tb.sv

# SEQUENCER BENCH AND FLOW
# The bench runs in two lanes: the model's nominal parameters, and the same set
# with the comparator tripping 1 mV above VREF, so that the decision on the reset
# integrator is a one and a frame can hold 1,024 ones. MODEL_DIR can point at
# another copy of the model while it is worked on.
VERILATOR  ?= verilator
MODEL_DIR  ?= model
SEQ_LANES  := nominal offset
SEQ_BENCHES := $(SEQ_LANES:%=build/seq/%/obj/Vseq_tb)
SEQ_SOURCES := $(SEQ_RTL) $(MODEL_DIR)/roustat_model.sv benches/seq/seq_tb.sv
SEQ_FLAGS  := --binary --timing -j 2 --timescale 1ns/1ps -Wno-fatal --top-module seq_tb

.PHONY: seq flow seq-netlist

seq: $(SEQ_BENCHES) build/seq/reset_tb.vvp
	@tclsh benches/seq/run.tcl build/seq/reset_tb.vvp $(SEQ_BENCHES)

build/seq/nominal/include/roustat_params.svh: $(MODEL_DIR)/nominal_params.svh
	@mkdir -p $(dir $@)
	@echo '`include "nominal_params.svh"' > $@

build/seq/offset/include/roustat_params.svh: $(MODEL_DIR)/nominal_params.svh
	@mkdir -p $(dir $@)
	@sed 's/^\( *localparam real CMP_OFFSET *=\).*;/\1 1.0e-3;/' $< > $@
	@grep -q 'CMP_OFFSET *= 1.0e-3;' $@ || (echo "no CMP_OFFSET in $<" >&2; rm -f $@; exit 1)

build/seq/%/obj/Vseq_tb: $(SEQ_SOURCES) build/seq/%/include/roustat_params.svh
	@$(VERILATOR) $(SEQ_FLAGS) -Ibuild/seq/$*/include -I$(MODEL_DIR) \
	  --Mdir build/seq/$*/obj -o Vseq_tb $(SEQ_SOURCES) \
	  > build/seq/$*/verilator.log 2>&1 || (cat build/seq/$*/verilator.log >&2; exit 1)

# The stock OpenROAD flow writes under build/flow; the figures come from its reports
flow:
	@mkdir -p build
	@flow/run.sh > build/flow.log 2>&1 || (tail -40 build/flow.log >&2; exit 1)
	@tclsh flow/figures.tcl build/flow

# Synthesis alone, in a folder of its own, so that a flow run never removes the
# netlist that the power bench reads
SEQ_NETLIST := build/seq_netlist/results/sky130hd/roustat_seq/base/1_2_yosys.v

seq-netlist: $(SEQ_NETLIST)

$(SEQ_NETLIST): $(SEQ_RTL) flow/config.mk flow/roustat_seq.sdc
	@rm -rf build/seq_netlist
	@mkdir -p build
	@FLOW_WORK=build/seq_netlist flow/run.sh synth > build/seq_netlist.log 2>&1 || (tail -40 build/seq_netlist.log >&2; exit 1)
	@test -s $@

# SEQUENCER ON KIT CELLS FOR THE POWER BENCH
# The flow's synthesized netlist is written as kit subcircuits with each cell's pins in
# the order of its own .subckt line, because Yosys knows the cells from Liberty alone.
SC_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_HD_TT    := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_HD_SPICE := $(SC_HD)/spice/sky130_fd_sc_hd.spice

power-netlist: build/power/roustat_seq.spice

build/power/roustat_seq.spice: $(SEQ_NETLIST) scripts/gates_to_spice.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/gates_to_spice.tcl $< $(SC_HD_SPICE) $(SC_HD_TT) > $@.tmp
	mv $@.tmp $@

# REAL-NUMBER MODEL
# make model characterises the blocks at tt through signoff and prints the model's codes
# at a few currents for each length, and the ones of 200 free-running decisions. make sweep
# characterises at three corners and converts 1,024-cycle codes over +-10.5 nA in
# eighth-LSB steps, adds the 64- and 256-cycle codes and the free-running density at tt,
# and writes doc/sweep.md, doc/plots/inl.png, sweep.png and density.png. The density plot
# carries the point of the modes bench from MODES_RUN, simulated there when it is missing.
# SIM_FLAGS goes to every signoff sim of both targets (--schematic for the schematics).
MODEL_CURRENTS := -10.5 -9 -5 0 5 9 10.5
SWEEP_CORNERS  := tt ss_cold ff_hot
MODEL_VENV     := build/venv
FREE_DECISIONS := 200
SIM_FLAGS      ?=
MODES_RUN      ?= build/modes/run
MODES_POST     := $(MODES_RUN)/spec/modes/tt/post.log
SIM_NETLIST     = $(if $(findstring --schematic,$(SIM_FLAGS)),schematic,extracted)
MODEL_PARAMS   := build/model/sim/spec/model_params/tt/roustat_params.svh

model: gds $(MERGED)
	$(SIGNOFF) sim $(CONFIG) model_params --corner tt $(SIM_FLAGS) --out build/model/sim
	cat $(MODEL_PARAMS)
	@for cycles in 1024 256 64; do \
		echo "== $$cycles cycles"; \
		tclsh scripts/model.tcl table $(MODEL_PARAMS) build/model/codes_tt_$$cycles.txt \
			-cycles $$cycles -currents $(MODEL_CURRENTS) || exit 1; \
	done
	@echo "== $(FREE_DECISIONS) free-running decisions"
	tclsh scripts/model.tcl table $(MODEL_PARAMS) build/model/density_tt.txt \
		-free $(FREE_DECISIONS) -currents $(MODEL_CURRENTS)

sweep: gds $(MERGED) $(MODEL_VENV)/bin/python $(MODES_POST)
	@mkdir -p build/sweep
	@(git rev-parse --short HEAD; git status --porcelain --untracked-files=no | head -1) > build/sweep/commit.txt
	@for corner in $(SWEEP_CORNERS); do \
		params=build/sweep/sim_$$corner/spec/model_params/$$corner; \
		$(SIGNOFF) sim $(CONFIG) model_params --corner $$corner $(SIM_FLAGS) --out build/sweep/sim_$$corner || exit 1; \
		tclsh scripts/model.tcl table $$params/roustat_params.svh build/sweep/codes_$$corner.txt \
			-cycles 1024 -sweep -10.5 10.5 8 > /dev/null || exit 1; \
		tclsh scripts/model.tcl table $$params/roustat_params_no_charge.svh \
			build/sweep/codes_$${corner}_no_charge.txt -cycles 1024 -sweep -9 9 8 > /dev/null || exit 1; \
	done
	@params=build/sweep/sim_tt/spec/model_params/tt/roustat_params.svh; \
	for cycles in 64 256; do \
		tclsh scripts/model.tcl table $$params build/sweep/codes_tt_$$cycles.txt \
			-cycles $$cycles -currents $(MODEL_CURRENTS) > /dev/null || exit 1; \
	done; \
	tclsh scripts/model.tcl table $$params build/sweep/density_tt.txt \
		-free $(FREE_DECISIONS) -step -10.5 10.5 0.05 > /dev/null
	tclsh scripts/sweep_summary.tcl build/sweep -netlist $(SIM_NETLIST) -modes $(MODES_POST) $(SWEEP_CORNERS) > build/sweep/sweep.md
	mv build/sweep/sweep.md doc/sweep.md
	$(MODEL_VENV)/bin/python scripts/plot_inl.py build/sweep doc/plots/inl.png $(SWEEP_CORNERS)
	$(MODEL_VENV)/bin/python scripts/plot_sweep.py build/sweep doc/plots/sweep.png $(SWEEP_CORNERS)
	$(MODEL_VENV)/bin/python scripts/plot_density.py build/sweep/density_tt.txt $(MODES_POST) $(SIM_NETLIST) doc/plots/density.png

# The modes bench at tt, one transistor run of about 5 minutes
$(MODES_POST): benches/modes.sp scripts/modes_post.tcl scripts/convcode.tcl $(SEQ_VVP) $(wildcard circuits/*.spice)
	$(SIGNOFF) sim $(CONFIG) modes --corner tt $(SIM_FLAGS) --out $(MODES_RUN)
	@test -s $@

# matplotlib from PyPI, for the plot alone
$(MODEL_VENV)/bin/python:
	python3 -m venv $(MODEL_VENV)
	$(MODEL_VENV)/bin/pip install --quiet matplotlib

# CHECKS
tcltest:
	tclsh tests/all.tcl

signoff: rtl gds power-netlist $(MERGED)
	$(call signoff_streams,$(CONFIGS))

test: tcltest rtl gds power-netlist $(MERGED)
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(call signoff_streams,$(CONFIGS))

clean:
	rm -rf build
