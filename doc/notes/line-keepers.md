# Delay line: keepers and tap uniformity

## Cause

The first stage drew its cross-coupled keepers from the real rails with two fins at minimum length. Below about 40 uA of starving current the keepers held the outputs and the line stopped. The keepers were then moved to the starved rails (vp and vn), where they scale with the drive and can never hold an edge. That cured the stall but left the two outputs of a stage crossing up to 15 ps apart, because a keeper fed from the same starving device as the edge it opposes adds no current of its own. The taps then came from two interleaved chains (in_p through the even stages' out_n, in_n through the odd ones) that drifted apart, and adjacent tap spacings alternated by 10 to 20 ps.

## Fix

The keepers are back on the real rails with one fin each. One fin carries under a third of the floor current, so the line still runs at the slow rail of vctrl, and it mostly holds the two chains together. The odd and even taps now alternate by 2.5 ps at most. The first stage, driven by the input buffer, and the last one, which alone carries the detector and sampler loads, still differ from the middle stages, and the tap spacings at 3.2 GHz fall within 5 ps of T/8 at typical and within 10 ps at the slow corner.
