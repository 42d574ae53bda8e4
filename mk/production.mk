# Production trim, outside CI: the production procedure on three dies of each
# process, typed into trim/codes.spice by trim/production.py.
#
#   make trim   for each process (tt, ss, ff, sf, fs), the production bench on
#               signoff's fixed-seed samples 1 to 3 of the corner that carries
#               the process, moved to 1.08 V and 27 C:
#                 signoff sim $(PRODUCTION_CONFIG) production --corner CORNER
#                   --samples 3 --at vdd=1.08 --at temp=27 -j 2
#                   --out $(PRODUCTION_OUT)/PROCESS
#               then trim/codes.spice: each die's window, code, rows tested and
#               bits in error, and each process's code (the middle of the window
#               that its three dies pass). It fails on any missing or garbled
#               run, a process with no common code, or a die with bits in error.
#               TRIM_ARGS="--no-run" types the file from the runs already made;
#               TRIM_ARGS="--run ss,ff" reruns those processes first.

PRODUCTION_CONFIG ?= signoff/korva.toml
PRODUCTION_OUT    ?= build/production
TRIM_ARGS         ?=

.PHONY: trim
trim: all
	$(PYTHON) trim/production.py table --config $(PRODUCTION_CONFIG) --out $(PRODUCTION_OUT) $(TRIM_ARGS)
