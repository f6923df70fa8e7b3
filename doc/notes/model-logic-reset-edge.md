# Verilated flops kept their zero start

## Cause

The first model runs held every reset of the Verilated logic low from time zero. Verilator starts each input at zero, so a reset that is low from the start never falls, and the asynchronous reset branches of the flops never ran. Every flop began at zero instead of its reset value. The lane codes came up as 0, 0, 0, 0 rather than 0, 32, 64 and 96, and duty trim ran to its limits (trim02 at +31, trim13 at -32) because shifters 0 to 2 shared one edge.

## Fix

The model drives dll_rst_n, lane_rst_n and presetn high, evaluates, and only then asserts them, so that each assertion is a falling edge. The lane codes now start at their nominal values, and the duty trim case settles at trim02 = -3 and trim13 = +1 with a residual of 0.6 ps.
