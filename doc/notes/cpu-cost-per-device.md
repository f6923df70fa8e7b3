# Simulation cost per transistor and time point

The plan assumed a few microseconds per transistor per time point for ngspice with the OSDI BSIM-CMG model. Inverter chains of 100 and 800 transistors at typical, run with a 1 ps maximum step, took 30 to 41 us per transistor per accepted time point (about 10 us per device evaluation at three Newton iterations a point). A chain with 420 transistors held static beside 20 switching ones cost the same per device as a switching chain, so static logic is not cheaper: ngspice does not bypass OSDI devices. KLU, Sparse 1.3 and Gear integration gave the same times within 5 %.

A maximum step of 20 ps aborted with "timestep too small" on the first edges, and 5 ps ran cleanly on the chain.

Cause: the compiled BSIM-CMG model is expensive to evaluate, and every device is evaluated at every iteration.

Fix: device counts, not fin counts, set the closed-loop budget. Every block has a device budget, lanes 1 to 3 load the trunk through selectors multiplied with `m` on their devices (eight selectors, one for each code, three lanes each), and the loop bench's run length is set by the design's smallest beta.
