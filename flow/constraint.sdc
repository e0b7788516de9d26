# Clocks of fll_logic, with a 5% derate on every delay

# REF at the lock case's stepped 2.04 MHz, high for the shortest 30% of its period.
# Every register takes the rising edge, so the duty cycle moves no check.
create_clock -name ref -period [expr {1000.0 / 2.04}] -waveform [list 0 [expr {0.3 * 1000.0 / 2.04}]] \
    [get_ports REF]

# CLK_VCO at 34 MHz, the VCO's highest frequency (VCTRL at VDD) rounded up: 33.848 MHz
# at fast_hot, 26.306 at tt and 19.962 at slow_cold (make vco-max, schematic VCO)
create_clock -name clk_vco -period [expr {1000.0 / 34}] [get_ports CLK_VCO]

# The divider's top bit clocks sequencer B. Its clock is defined on the kit buffer
# after the register, because one on the register's own output crashes CTS.
create_generated_clock -name clk_divided -source [get_ports CLK_VCO] -master_clock clk_vco \
    -divide_by 8 [get_pins core/divider_buffer/X]

# No path crosses between the reference's domain and the VCO's
set_clock_groups -asynchronous -group ref -group {clk_vco clk_divided}

# RST_N is released asynchronously to every clock
set_false_path -from [get_ports RST_N]

# Edges as the benches drive REF and RST_N
set_input_transition 0.2 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
