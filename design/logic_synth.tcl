# nyarc_ctrl synthesis
yosys -import
set lib $::env(LIB)

# read the cells as black boxes, then the RTL
read_liberty -lib $lib
read_verilog -sv -DSYNTHESIS rtl/nyarc_ctrl.sv
hierarchy -check -top nyarc_ctrl

# map to the kit's cells
synth -flatten -top nyarc_ctrl
dfflibmap -liberty $lib
# Map for delay against the 3.906 ns clock, so that abc buffers and sizes
# the wide fanouts of the division's enables.
abc -D 3906 -liberty $lib -script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;&get,-n;&dch,-f;&nf,{D};&put;buffer,-p;upsize,{D};dnsize,{D};stime,-p}
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
stat -liberty $lib
write_verilog -noattr -noexpr build/logic/nyarc_ctrl.v
