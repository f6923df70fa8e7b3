// ---------------------------------------------------------------------------
// frame.hpp            lane intervals and load timing over framed updates
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <vector>

#include "rotator.hpp"

namespace kpmeas {

// Output k's rise of cycle n is judged in a window one period long from
// from + k T/4 + n T. Intervals run 0-90, 90-180, 180-270 and 270-360, the
// last to out0's next rise, and each period's change of an interval is set
// against a quarter of that period's change. A window without a rise is a
// lost edge: it counts in extra_edges and missing_edges, and no interval or
// period that needs it is judged. Times in seconds.
struct FrameSettings {
    double      period = 0.0;
    double      from   = 0.0;
    std::size_t cycles = 0;
};

struct FrameResult {
    std::array<double, 4>      interval_error {};
    std::size_t                extra_edges    = 0;
    std::size_t                missing_edges  = 0;
    std::size_t                moved_periods  = 0;
    double                     largest_move   = 0.0;
};

FrameResult measure_frame(const RotatorRun& outputs, const FrameSettings& settings);

// Load paths of the code registers. Each falling edge of the controller's
// clock starts a frame (count 0), and the code buses settle after it. The
// first register load of the frame is out1's rise after out0's fourth rise.
// The frame count settles after every out0 rise and must be still by out1's
// rise, when shifter 0's request latch closes, and must not move before
// out0's rise has closed shifter 3's.
struct LoadResult {
    double      code_margin  = 0.0;
    double      frame_setup  = 0.0;
    double      frame_hold   = 0.0;
    std::size_t frames       = 0;
};

LoadResult measure_loads(const RotatorRun& outputs, const std::vector<double>& controller_falls,
                         const std::vector<std::vector<double>>& bus_edges,
                         const std::vector<std::vector<double>>& frame_edges, double from, double to);

}  // namespace kpmeas
