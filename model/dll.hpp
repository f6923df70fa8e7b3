// ---------------------------------------------------------------------------
// dll.hpp              line, detector, pump and loop capacitor
// ---------------------------------------------------------------------------
#pragma once

#include "tables.hpp"

#include <optional>
#include <set>

namespace kpmodel {

// ---------------------------------------------------------------------------
// Detector
// ---------------------------------------------------------------------------
// Reset-type three-state detector behind an arming flop clocked by ref. The
// flop's own ref edge never reaches the cells, so after arming the first
// edge seen is the next one of either input.

struct Pulse {
    double up;
    double down;
    double end;
};

enum class Edge { none, ref, fb };

class Detector {
public:
    explicit Detector(double reset) : reset_(reset) {}

    void                 set_arm(bool arm) { arm_ = arm; }
    std::optional<Pulse> ref_edge(double time);
    std::optional<Pulse> fb_edge(double time);

    bool   armed() const { return armed_; }
    double armed_at() const { return armed_at_; }
    Edge   first_edge() const { return first_; }

private:
    enum class State { idle, waiting, up, down };

    std::optional<Pulse> edge(Edge which, double time);

    double reset_;
    bool   arm_   = false;
    bool   armed_ = false;
    State  state_ = State::idle;
    double start_ = 0;
    double blocked_until_ = -1;
    double armed_at_ = -1;
    Edge   first_ = Edge::none;
};

// ---------------------------------------------------------------------------
// Loop
// ---------------------------------------------------------------------------

// arm_at is the share of the period after the line input's edge at which
// a change of arm reaches the detector's flop
struct Controls {
    int    band    = 0;
    int    pump    = 0;
    bool   bias_en = true;
    bool   preset  = false;
    bool   arm     = false;
    double arm_at  = 0;
};

struct Readings {
    bool low;
    bool high;
    bool lock_low;
    bool lock_high;
    bool q2;
    bool q6;
};

class Dll {
public:
    Dll(const Tables& tables, double period, double vctrl);

    // One input period from the line input's rising edge
    void cycle(const Controls& controls);

    double   vctrl() const { return vctrl_; }
    double   bias_at(double time) const;
    double   span() const { return span_; }
    double   period() const { return period_; }
    double   time() const { return time_; }
    double   line_edge() const { return line_edge_; }
    long     cycles() const { return cycles_; }
    Readings readings() const;

    // Span error of the last launched edge, positive when the line is late
    double error() const { return span_ - period_ / 2; }

    const Detector& detector() const { return detector_; }
    void            set_period(double period) { period_ = period; }

    // Sampler reading of taps 2 and 6 on the line input, for any span
    static bool tap_high(double delay, double period);

private:
    void apply(const Pulse& pulse, const Controls& controls);
    void move_vctrl(double time, double vctrl);

    const Tables&         tables_;
    double                period_;
    double                vctrl_;
    double                bias_;
    double                bias_time_ = 0;
    double                span_   = 0;
    double                line_edge_ = 0;
    long                  cycles_ = 0;
    double                time_   = 0;
    Detector              detector_;
    std::multiset<double> feedback_;
};

}  // namespace kpmodel
