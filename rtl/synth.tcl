# Synthesis of fll_logic onto sg13g2_stdcell, run as: yosys -c rtl/synth.tcl
yosys -import

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# Map onto the kit's cells
read_liberty -lib $liberty
read_slang --top fll_logic rtl/fvc_sequencer.sv rtl/fll_logic.sv
hierarchy -top fll_logic
synth -top fll_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
stat -liberty $liberty
write_verilog -noattr $out/fll_logic.v

# Written again with the cells' Verilog port order, which the kit's SPICE shares
design -reset
read_verilog -lib $out/cell_stubs.v
read_verilog $out/fll_logic.v
hierarchy -check
write_spice $out/fll_logic.raw.sp
