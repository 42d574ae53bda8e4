# The datasheet (doc/datasheet.md and doc/plots/*.png), typed by
# doc/datasheet.py from recorded runs: the run folders of `signoff run` on
# signoff/korva.toml, bitcell.toml and array.toml (build/signoff/NAME),
# trim/codes.spice and signoff/pending. It fails where a run is missing.
.PHONY: datasheet

datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet.py
