# Harmonic bench: hold sweep start with doubled wire loads

The first make wire2x run stopped the harmonic bench at ss with wire = 2 on "the sweep read wrong at its first step" in the hold sweep, after the decisions deck had read no wrong decision (misread 0) and the setup sweep had given 84 ps. The hold sweep started at 30 ps and ran 40 cycles, which the bench requires to begin on a right reading.

Fix: the hold sweep starts at 10 ps and both sweeps run 70 cycles, so each begins inside and ends beyond every margin seen so far. Rerun by hand (bash bench/run.sh harmonic ss wire=2): misread 0, setup margin 84 ps, hold margin 40 ps, 44 CPU s; at tt (wire = 1) misread 0, margins 71 and 51 ps as before, 44 CPU s.
