# The sequencer: rtl/korva_seq.sv synthesised by Yosys onto the kit's
# sg13g2_stdcell cells (typical Liberty), then written by
# synth/yosys2spice.py as a transistor-level subcircuit of kit-cell
# instances, build/seq/korva_seq.spice, that benches and korva_bank include.
SEQ_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_SPICE   := $(SEQ_KIT)/spice/sg13g2_stdcell.spice

.PHONY: seq
seq: build/seq/korva_seq.spice

# Yosys's abc hangs where TMPDIR is long: TMPDIR=/tmp (exported above).
build/seq/korva_seq.json: rtl/korva_seq.sv synth/korva_seq.tcl
	@mkdir -p build/seq
	LIBERTY=$(SEQ_LIBERTY) OUT=build/seq TMPDIR=/tmp \
	  yosys -q -l build/seq/yosys.log -c synth/korva_seq.tcl

build/seq/korva_seq.spice: build/seq/korva_seq.json synth/yosys2spice.py
	$(PYTHON) synth/yosys2spice.py $< $(SEQ_SPICE) korva_seq > $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
