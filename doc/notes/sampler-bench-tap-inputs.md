# Sampler bench: tap buffers with open inputs

## Cause

When the sampler bench took its sources from `kpmeas stimulus`, the tap sources were named tap2_in_NAME and tap6_in_NAME, while the bench's trunk helper still fed each tap buffer from tap2_NAME_in. The buffers' inputs were left open, and both taps read 1 in every case. The run at tt counted 32 wrong readings of 32, harmonic_misread read 18, and the margin sweep stopped at its first step.

## Fix

The trunk helper takes the buffer's input node from the caller, the same node that the stimulus drives. The run at tt then read no wrong decision in any case, with a setup margin of 71 ps and a hold margin of 51 ps, the same as the harmonic bench. In the harmonic bench the same slip reads wrong at both spans, so misread counts every reading.
