# Batch runs simulated twice

The first loop runs at typical kept running after their waveforms and the analysis statistics were written, and a run that should take 34 CPU minutes was still busy after 47. The log showed a second "Doing analysis" after the control section. A three-element deck showed the cause: with `ngspice -b`, a deck that holds `.meas` lines and a `.control` section with `run` is simulated once by the control section and once more by batch mode after it. Without the `.meas` lines, or with `quit` at the end of the control section, it runs once.

Cause: ngspice's batch mode reruns the netlist's analysis when the netlist carries measurements.

Fix: every bench ends its control section with `quit`. The loop bench had lost one whole run time at each corner to the repeat, and the lane bench's high cost per device and time point (about 90 us) came partly from it.
