#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# margin.sh            margin-test burst and stretch on the transistor lane
# ---------------------------------------------------------------------------
# A burst of MARGIN_COUNT periods, each MARGIN_DELTA codes short, and the
# stretch that returns the edges, at 3.2 GHz on the framed lane deck of
# bench/rotator_frame.sh (the whole lane from bench taps, the lane controller
# through d_cosim). About 10,000 time points on 1,960 transistors, 800 CPU s
# for a burst of four.
set -euo pipefail
root=$(pwd)
count=${MARGIN_COUNT:-4}
delta=${MARGIN_DELTA:-2}

bash "$root/bench/rotator_frame.sh" margin 3.2e9 margin "$count" "$delta"
echo "source: schematic, corner $SIGNOFF_CORNER, burst of $count periods $delta codes short"
