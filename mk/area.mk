# The macro's estimated area (layout/area.py): the drawn array's bounding box,
# the device and MIM areas of the blocks not drawn yet, and the sequencer's
# cells at their Liberty area. README's area table quotes it.
AREA_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: area
area: netlists seq layout
	$(PYTHON) -m layout.area korva_bank array16x16=build/layout/array16x16.gds \
	  -- $(NETLISTS) spice/*.spice build/seq/korva_seq.spice --liberty $(AREA_LIBERTY)
