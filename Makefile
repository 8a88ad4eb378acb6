SIGNOFF  ?= signoff
CONFIG   := signoff/roustat.toml
IVERILOG ?= iverilog
VVP      ?= vvp

SEQ_RTL := rtl/roustat_seq.sv
SEQ_VVP := build/rtl/roustat_seq.vvp

.PHONY: all rtl typ test tcltest signoff seq-reset clean

all: rtl

# SEQUENCER FOR D_COSIM
rtl: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(SEQ_RTL)

# TYPICAL CONVERSION
typ: rtl
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

# ICARUS RESET TEST
seq-reset: build/seq/reset_tb.vvp
	$(VVP) -n build/seq/reset_tb.vvp

build/seq/reset_tb.vvp: $(SEQ_RTL) benches/seq/reset_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(SEQ_RTL) benches/seq/reset_tb.sv

# CHECKS
tcltest:
	tclsh tests/all.tcl

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

test: tcltest rtl
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
