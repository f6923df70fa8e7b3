# Loop bench: DLL tables stopped on a band table without band 0

The loop bench's model comparison was cut to the tables that `kpmodel step` reads, with the line characterised in the loop's own band alone (band 1 at tt). The first run at tt stopped in the line bench before its lock run, with `kpmeas hold` refusing ramp.tsv because band 0 was missing. The lock and hold runs went on, and the comparison could not be made.

## Cause

kpmeas checks every span table for bands numbered from 0 without a gap, which the band figures need. The held vctrl of one named band (`hold --band`) does not, but it went through the same check.

## Fix

`kpmeas hold` accepts a table that starts at any band, still without a gap, with `--band` and `--mid` alike. The band figures keep the check from band 0. A unit test holds bands 2 and 3 alone, finds each of them by `--mid`, and checks that a missing band and a gap still fail. The line bench then ran its tables mode on part of the bands at tt, ss and ff to the end.
