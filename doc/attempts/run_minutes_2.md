# run_minutes, attempt 2: the cells started from .nodeset

Budget: no run over 20 minutes (R11); the pattern run.

Change: the 512 cell nodes started from .nodeset values in place of .ic,
so that the operating point would need no gmin stepping against held
nodes.

Run: benches/pattern.sp at tt, first issue of the project.

Result: dropped. After gmin stepping every cell sat at its metastable
middle, 0.33 V on both nodes, so the run began from no pattern; the deck
keeps .ic, and the run counts the cells off the inverse pattern at 0.1 ns
(pattern_start; doc/failures.md, entry 11).
