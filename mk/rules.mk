# The project's own check of two of the kit's rules (LU.b and the space beside
# wide Metal1 to Metal5 and TopMetal2 lines): layout/rules.py on every drawn
# GDS in build/layout/, each held in its cell of the file's name. The figures
# of each go to build/rules/NAME.txt. Fails when there is no GDS to check, when
# any count is above zero, or when a file can't be read.
#
# `layout` is phony here too, so that the layout/ folder of the same name never
# stands in for the drawing.

.PHONY: rules layout

rules: layout
	@mkdir -p build/rules
	@set -o pipefail; shopt -s nullglob; gds=(build/layout/*.gds); \
	if [ $${#gds[@]} -eq 0 ]; then echo "rules: no GDS in build/layout/" >&2; exit 1; fi; \
	status=0; \
	for file in "$${gds[@]}"; do \
	  name=$$(basename "$$file" .gds); \
	  $(PYTHON) -m layout.rules "$$file" "$$name" 2>&1 | tee build/rules/$$name.txt || status=1; \
	done; \
	exit $$status
