# Reset delay too long

## Cause

The first detector used a NAND, an inverter and a NOR in its reset path, and its up and dn pulses at zero phase error were 29 to 30 ps wide, against about 20 ps planned. Most of the time was spent by the 2-fin set device lifting the cell's output node, which carries the 16-fin output inverter.

## Fix

The reset gate became one AOI gate, rst_n = not (armed_n or (up and dn)), the set devices grew to 5 fins and the AOI pull-down pair to 3 fins. The minimum pulse is now about 20 ps at tt.
