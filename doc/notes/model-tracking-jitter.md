# Tracking jitter above 4 ps

## Cause

While tracking 500 ppm at 3.2 GHz, the model gives a deterministic jitter of 5.0 ps peak to peak on out_0 with the tt tables and 9.3 ps with the ff tables, against the stretch limit of 4 ps. The ss tables give 5.2 ps at 3.3 GHz (3.2 GHz does not lock there). With an ideal interpolator table and no detector offset, tt still gives 3.6 ps. The phase moves 0.51 codes an update and the codes move in whole steps once a frame, so out_0 sits up to one code plus one update's advance (1.51 codes, 3.7 ps) from the ideal line. The interpolator's bow adds its peak-to-peak INL (1.3 ps at tt, 5.7 ps at ff).

## Fix

Not made. The quantisation part is set by the code step and the update rate, so the row needs a finer code or a shorter frame, and the ff figure needs the interpolator repair of the design note "Interpolator nonlinear at ff".
