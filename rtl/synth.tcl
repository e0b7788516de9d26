# Synthesis of fll_logic onto sg13g2_stdcell, run as: yosys -c rtl/synth.tcl
yosys -import

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

# Map onto the kit's cells. The core stays a module of its own, because in
# the loop it runs as events behind the pin cells.
read_liberty -lib $liberty
read_slang --keep-hierarchy --top fll_logic rtl/fvc_sequencer.sv rtl/fll_logic_core.sv rtl/fll_logic.sv
hierarchy -top fll_logic
setattr -mod -set keep_hierarchy 1 fll_logic_core*
synth -top fll_logic -flatten
yosys rename {fll_logic_core$fll_logic.core} fll_logic_core
chtype -map {fll_logic_core$fll_logic.core} fll_logic_core fll_logic

# Flattened names such as sequencer_a.delay_first become sequencer_a_delay_first,
# since Icarus's SDF reader takes an escaped dot for a level of hierarchy
yosys cd fll_logic_core
foreach name [tee -q -s result.string select -list c:sequencer_*] {
    set cell [lindex [split $name /] end]
    if {[string first . $cell] >= 0} {
        yosys rename $cell [string map {. _} $cell]
    }
}
yosys cd ..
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
