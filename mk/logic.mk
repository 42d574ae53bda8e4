# The sequencer's sign-off benches, each a signoff command bench
# (logic_bench, logic_reset, logic_flow), runnable alone into build/logic/:
#
#   make logic-bench   tests/rtl/tb_korva_seq.sv on rtl/korva_seq.sv in Icarus:
#                      the phase table and the architecture's pairs (seconds)
#   make logic-reset   tests/rtl/tb_korva_seq_reset.sv: outputs after reset
#   make flow          korva_seq through the kit's stock OpenROAD flow at
#                      200 MHz (flow/), timed at the slow and fast corners
#
# Each prints its figures as "name = number" lines.
.PHONY: logic logic-bench logic-reset flow

logic: logic-bench logic-reset

logic-bench:
	$(PYTHON) logic/icarus.py bench --out build/logic/bench

logic-reset:
	$(PYTHON) logic/icarus.py reset --out build/logic/reset

# The flow's work (ORFS's logs, objects, reports, results) goes to build/logic/flow.
flow:
	$(PYTHON) flow/flow.py --out build/logic/flow
