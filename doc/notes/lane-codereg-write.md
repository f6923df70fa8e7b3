# Code latch would not take a one

## Cause

The first code latch was written through a single n-channel device from each bus, with a weak keeper to hold the level. At 0.7 V an n-channel device passes a one only to about vdd less its threshold, and in a 27 ps write pulse the storage node rose to between 0.22 and 0.40 V against the keeper. That is short of the inverter's trip point, so no one was ever written. A lower-threshold pass device and a longer keeper did not close the gap.

## Fix

Each bus now writes through a transmission gate, and the enables are made in both polarities. The latch node reaches the full rail inside the pulse at tt. This costs 16 devices and puts the register at 207 devices, over its budget of 200.
