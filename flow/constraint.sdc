# Trim search timing

current_design cal_sar

# ph0 of the 300 MHz LO
set clk_period 3.333
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Leave rst_n and cmp untimed. rst_n enters the search through the two-flop synchroniser, and
# sets the clock gate's enable and clears STRB directly, whose inputs hold their reset values
# when it is released. cmp comes from
# the comparator's own strobe and is read by one synchronising flop at least one period after
# the worst window end, then used one edge later.
set_false_path -from [get_ports {rst_n cmp}]

# Outputs into the bridge buffers, with 1 ns of each budget kept for the buffer and the wire.
# STRB is launched from clk and taken by the detector's flops at the first reference edge after
# it rises. Its delay adds to the window's end and so eats the comparator's time, so it keeps
# one period.
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The trims, SEL, REF and CHOP change only at a decision edge and are read when STRB rises, at
# least SETTLE = 2 edges later. EN, DONE and CAL_OK change once, at the last decision edge, and
# then hold with the clock stopped. Give them two periods, held from the launching edge.
set slow_outputs [get_ports {trim[*] sel[*] ref_line[*] chop en done cal_ok}]
set_multicycle_path -setup 2 -to $slow_outputs
set_multicycle_path -hold 1 -to $slow_outputs

# One bridge buffer input and about 50 um of wire
set_load 0.010 [all_outputs]
