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

.PHONY: all rtl gds layout typ test tcltest signoff seq-reset crossings power-netlist clean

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

# SEQUENCER ON KIT CELLS FOR THE POWER BENCH
# Yosys maps the sequencer onto the typical Liberty of sky130_fd_sc_hd, with the flow's
# unused cells left out and a buffer on every port-to-port assign, and the gate netlist is
# written as kit subcircuits with each cell's own pin order.
SC_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_HD_TT    := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_HD_SPICE := $(SC_HD)/spice/sky130_fd_sc_hd.spice
DONT_USE    := -dont_use *lpflow* -dont_use *probe*

power-netlist: build/power/roustat_seq.spice

build/power/roustat_seq_syn.v: $(SEQ_RTL)
	@mkdir -p $(dir $@)
	yosys -q -l build/power/synth.log -p "read_verilog -sv $(SEQ_RTL); synth -top roustat_seq -flatten; \
	  dfflibmap -liberty $(SC_HD_TT) $(DONT_USE); abc -liberty $(SC_HD_TT) $(DONT_USE); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  setundef -zero; splitnets -ports; opt_clean -purge; insbuf -buf sky130_fd_sc_hd__buf_4 A X; \
	  tee -o build/power/cells.txt stat -liberty $(SC_HD_TT); write_verilog -noattr -noexpr $@"

build/power/roustat_seq.spice: build/power/roustat_seq_syn.v scripts/gates_to_spice.tcl
	tclsh scripts/gates_to_spice.tcl $< $(SC_HD_SPICE) $(SC_HD_TT) > $@.tmp
	mv $@.tmp $@

# CHECKS
tcltest:
	tclsh tests/all.tcl

signoff: rtl gds power-netlist
	$(call signoff_each,$(CONFIGS))

test: tcltest rtl gds power-netlist
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(call signoff_each,$(CONFIGS))

clean:
	rm -rf build
