SIGNOFF  ?= signoff
CONFIG   := signoff/roustat.toml
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN    := ota cint dac
GDS      := $(DRAWN:%=build/layout/%.gds)
CONFIGS  := $(CONFIG) $(DRAWN:%=signoff/%.toml)
IVERILOG ?= iverilog
VVP      ?= vvp

SEQ_RTL := rtl/roustat_seq.sv

# Every configuration runs even after one fails, and the recipe then fails.
signoff_each = @status=0; for config in $(1); do $(SIGNOFF) run $$config || status=1; done; exit $$status
SEQ_VVP := build/rtl/roustat_seq.vvp

.PHONY: all rtl gds layout typ test tcltest signoff seq-reset crossings clean model sweep

all: rtl

# SEQUENCER FOR D_COSIM
rtl: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(SEQ_RTL)

# DRAWN BLOCKS
gds: $(GDS)

build/layout/%.gds: layout/%.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)

$(GDS): | build/layout

build/layout:
	mkdir -p $@

# DRC, LVS, extraction and each drawn block's own row
layout: gds rtl
	$(call signoff_each,$(DRAWN:%=signoff/%.toml))

# TYPICAL CONVERSION
typ: rtl gds
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

# CROSSINGS
# Each block bench and the short whole-circuit benches at the corners that pair supply,
# temperature and passives apart from the process, then conv9 at reltol 1e-4. About 25
# minutes on 8 cores. The figures are collected into doc/crossings.md.
CROSSING_CORNERS := ss_0c_1v62_rclow,ff_70c_1v62_rchigh,sf_0c_1v62,fs_70c_1v62
CROSSING_BENCHES := ota_block integrator_block dac_block comparator_block bias_block pm noise mismatch zero conv9

crossings: rtl gds
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings
	$(SIGNOFF) sim benches/crossings.toml conv9 --corner ss_cold,ff_hot --at conv_reltol=1e-4 --out build/reltol
	tclsh scripts/crossings_table.tcl build/crossings build/reltol > doc/crossings.md

# ICARUS RESET TEST
seq-reset: build/seq/reset_tb.vvp
	$(VVP) -n build/seq/reset_tb.vvp

build/seq/reset_tb.vvp: $(SEQ_RTL) benches/seq/reset_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(SEQ_RTL) benches/seq/reset_tb.sv

# REAL-NUMBER MODEL
# make model characterises the blocks at tt through signoff and prints the model's
# 1,024-cycle codes at a few currents. make sweep does the same at three corners over
# +-10.5 nA in eighth-LSB steps and writes doc/sweep.md and doc/plots/inl.png.
MODEL_CURRENTS := -10.5 -9 -5 0 5 9 10.5
SWEEP_CORNERS  := tt ss_cold ff_hot
MODEL_VENV     := build/venv

model: gds
	$(SIGNOFF) sim $(CONFIG) model_params --corner tt --out build/model/sim
	cat build/model/sim/spec/model_params/tt/roustat_params.svh
	tclsh scripts/model.tcl table build/model/sim/spec/model_params/tt/roustat_params.svh \
		build/model/codes_tt.txt -cycles 1024 -currents $(MODEL_CURRENTS)

sweep: gds $(MODEL_VENV)/bin/python
	@mkdir -p build/sweep
	@(git rev-parse --short HEAD; git status --porcelain --untracked-files=no | head -1) > build/sweep/commit.txt
	@for corner in $(SWEEP_CORNERS); do \
		params=build/sweep/sim_$$corner/spec/model_params/$$corner; \
		$(SIGNOFF) sim $(CONFIG) model_params --corner $$corner --out build/sweep/sim_$$corner || exit 1; \
		tclsh scripts/model.tcl table $$params/roustat_params.svh build/sweep/codes_$$corner.txt \
			-cycles 1024 -sweep -10.5 10.5 8 > /dev/null || exit 1; \
		tclsh scripts/model.tcl table $$params/roustat_params_no_charge.svh \
			build/sweep/codes_$${corner}_no_charge.txt -cycles 1024 -sweep -9 9 8 > /dev/null || exit 1; \
	done
	tclsh scripts/sweep_summary.tcl build/sweep $(SWEEP_CORNERS) > build/sweep/sweep.md
	mv build/sweep/sweep.md doc/sweep.md
	$(MODEL_VENV)/bin/python scripts/plot_inl.py build/sweep doc/plots/inl.png $(SWEEP_CORNERS)

# matplotlib from PyPI, for the plot alone
$(MODEL_VENV)/bin/python:
	python3 -m venv $(MODEL_VENV)
	$(MODEL_VENV)/bin/pip install --quiet matplotlib

# CHECKS
tcltest:
	tclsh tests/all.tcl

signoff: rtl gds
	$(call signoff_each,$(CONFIGS))

test: tcltest rtl gds
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(call signoff_each,$(CONFIGS))

clean:
	rm -rf build
