# The sequencer: synthesis onto sg13g2_stdcell and its transistor netlist.
.PHONY: seq
seq:
	@echo "the sequencer's build is not written yet"; exit 1
