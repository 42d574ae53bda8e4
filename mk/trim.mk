# Trim and corner runs, outside CI: each writes a committed file from its own
# runs, through a script that fails on any missing or garbled run.
#
#   make trim-sweep  the 16-code sweep of snm_read and write_margin at 1.08 V
#                    and 27 C for each process (build/trim/PROCESS), typed into
#                    doc/trim_sweep.md by trim/sweep.py (trim/codes.spice comes
#                    from make trim, mk/production.mk)
#   make mismatch    50 fixed-seed samples of snm_read and write_margin at each
#                    of the five corners (build/mm/CORNER), typed into
#                    doc/mismatch.md by trim/mismatch.py
#   make crossings   each block's shortest bench once at the crossings of
#                    corners/crossings.toml (build/cross/CORNER), typed into
#                    doc/crossings.md by trim/crossings.py
#
# Each script runs signoff sim on three cores (-j 3) and keeps each run's
# command and date beside its folder; with --no-run it only types the file
# from the runs already made.

.PHONY: trim-sweep mismatch crossings

trim-sweep: all
	$(PYTHON) trim/sweep.py

mismatch: all
	$(PYTHON) trim/mismatch.py

crossings: all
	$(PYTHON) trim/crossings.py
