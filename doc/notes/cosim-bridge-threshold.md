# Controller clocked twice through the adc bridge

A first cosimulation deck gave the adc bridges a band between in_low (0.35 vdd) and in_high (0.65 vdd), with the controller clocked from a 400 MHz source with 20 ps edges and a 2 ps maximum step. The controller released preset four clock cycles after its start instead of eight, and stepped the band three times (0 to 3) on a sequence that asks for one step.

## Cause

Inside the band the bridge gives an unknown value. Each clock edge then reached the Verilog as 0 to x and x to 1, and both count as rising edges, so every flop of the controller was clocked twice per cycle. The readings were synchronised and judged at twice their real rate as well.

## Fix

Every adc bridge that bench/cosim/deck.sh writes has in_low equal to in_high, at vdd/2, so no input ever reads x. The same deck with equal thresholds releases preset after eight cycles and steps once.
