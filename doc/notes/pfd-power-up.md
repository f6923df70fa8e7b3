# Detector active before arming

## Cause

The arming flop first had a full keeper (an inverter loop) on armed_n. A DC operating point could then settle in either state, and the operating point found by ngspice started the detector armed. The first fb and ref edges gave a dn and an up pulse before arm had risen.

## Fix

The keeper now holds only the high (idle) state of armed_n. Idle is then the one DC solution, so the detector starts idle at power-up and in every bench. The low (armed) state is dynamic and is refreshed by the flop on every ref edge.
