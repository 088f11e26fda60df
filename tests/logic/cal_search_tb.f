# The search has no timescale of its own, and one in the testbench alone makes
# Icarus warn, so the default unit is set here for both files.
+timescale+1us/1ns
rtl/cal_search.sv
tests/logic/cal_search_tb.sv
