# Logic: Icarus part-selects in always_comb

## Cause

The first lint run of the logic passed Verilator and Yosys, but Icarus printed "sorry: constant selects in always_* processes are not fully supported" for every fixed part-select read inside an always_comb block (the step limiter's clamp in the lane controller and the status word assembly in the register block). Icarus then makes the process sensitive to the whole vector. The result is still correct, but the messages would hide a real one in the reset test's build, and the lint script counts any Icarus output as a failure.

## Fix

Those selects moved out of always_comb into continuous assignments (the clamp as a conditional expression, the status words as shifted ORs). Icarus now builds the logic with no output. The check stays in the lint script, so a new select of this kind fails lint.
