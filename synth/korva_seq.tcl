# korva_seq: synthesis onto the kit's sg13g2_stdcell library.
# Run from the project's root: yosys -c synth/korva_seq.tcl
# Reads LIBERTY (the kit's typical Liberty) and OUT (the build folder) from
# the environment; writes OUT/korva_seq.v and OUT/korva_seq.json, from which
# synth/yosys2spice.py writes the transistor netlist.
yosys -import

set lib $::env(LIBERTY)
set out $::env(OUT)

# The kit cells that the RTL instantiates (clock gates, output drivers).
read_liberty -lib $lib
read_verilog -sv rtl/korva_seq.sv
hierarchy -check -top korva_seq

synth -top korva_seq -flatten
# Flops onto the kit's reset flops; the falling-edge ones get an inverter on
# their clock (the kit has no falling-edge flop).
dfflibmap -liberty $lib
abc -liberty $lib
# One clock inverter for both falling-edge flops, not one each.
opt_merge -share_all
opt_clean -purge
# Constants from tie cells; an output port that only repeats another net
# gets a buffer so that each port is a net of its own.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o $out/korva_seq.stat stat -liberty $lib

write_verilog -noattr $out/korva_seq.v
write_json $out/korva_seq.json
