# cal_sar: timing constraints for the OpenROAD flow (flow/config.mk).

current_design cal_sar

# clk is ph0 of the 300 MHz LO: the logic runs one decision step per LO cycle.
set clk_period 3.333
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation on every cell and wire delay: late paths 5% slower, early paths 5% faster,
# at each of the flow's two Liberty corners (slow for setup, fast for hold).
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# rst_n is asynchronous to clk: it clears the reset synchroniser at once and is released into
# the logic only through its two flops (rtl/cal_sar.sv), so no path from the port is timed.
# cmp comes from the comparator, which resolves on its own strobe, not on a ph0 edge: one
# synchronising flop reads it two ph0 edges after the request and the search uses it one edge
# later, so no path from the port is timed either.
set_false_path -from [get_ports {rst_n cmp}]

# The outputs (trim, sel, chop, strb, en, done, cal_ok) are registered and drive analog inputs
# through the kit's buf_1/buf_2 bridges. The trims, SEL and CHOP are read SETTLE cycles later and
# STRB at the next pulse of the detector's line, so each output must settle within one ph0 period:
# 1 ns of it is kept for the bridge buffer and the wire to the analog block (a buf_2 driving a
# trim bank at the slow corner), the rest is the logic's. For hold, an output may change from the
# ph0 edge that launches it on (minimum delay 0).
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
# Load: one bridge buffer input (buf_1 or buf_2, 1.7-2.1 fF) and some 50 um of met1-met2 wire.
set_load 0.010 [all_outputs]
