# Delays of the logic core at one Liberty corner, for its events in the loop:
#   sta -exit rtl/sdf.tcl   with LIBERTY and SDF set in the environment
read_liberty $::env(LIBERTY)
read_verilog build/logic/fll_logic.v
link_design fll_logic_core

# The core's inputs come from the kit's buf_2 and its outputs drive one buf_1 or inv_1 each
set_input_transition 0.08 [all_inputs]
set_load [get_property [get_lib_pins */sg13g2_buf_1/A] capacitance] [all_outputs]
write_sdf -divider . -include_typ -digits 4 -no_timestamp $::env(SDF)
