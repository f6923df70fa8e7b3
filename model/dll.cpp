// ---------------------------------------------------------------------------
// dll.cpp              edge-by-edge loop of the delay line
// ---------------------------------------------------------------------------
#include "dll.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace kpmodel {

// ---------------------------------------------------------------------------
// Detector
// ---------------------------------------------------------------------------

std::optional<Pulse> Detector::ref_edge(double time)
{
    if (!armed_) {
        if (arm_) {
            armed_    = true;
            armed_at_ = time;
            state_    = State::waiting;
            first_ = Edge::none;
        }
        return std::nullopt;
    }

    // Disarming cuts a pulse short, with no reset pulse after it
    if (!arm_) {
        State prior = state_;
        armed_ = false;
        state_ = State::idle;
        if (prior == State::up)
            return Pulse{time - start_, 0, time};
        if (prior == State::down)
            return Pulse{0, time - start_, time};
        return std::nullopt;
    }
    return edge(Edge::ref, time);
}

std::optional<Pulse> Detector::fb_edge(double time)
{
    if (!armed_)
        return std::nullopt;
    return edge(Edge::fb, time);
}

std::optional<Pulse> Detector::edge(Edge which, double time)
{
    if (time < blocked_until_)
        return std::nullopt;

    switch (state_) {
    case State::waiting:
        start_ = time;
        state_ = which == Edge::ref ? State::up : State::down;
        if (first_ == Edge::none)
            first_ = which;
        return std::nullopt;

    case State::up:
        if (which != Edge::fb)
            return std::nullopt;
        state_ = State::waiting;
        blocked_until_ = time + reset_;
        return Pulse{time - start_ + reset_, reset_, time + reset_};

    case State::down:
        if (which != Edge::ref)
            return std::nullopt;
        state_ = State::waiting;
        blocked_until_ = time + reset_;
        return Pulse{reset_, time - start_ + reset_, time + reset_};

    case State::idle:
        break;
    }
    return std::nullopt;
}

// ---------------------------------------------------------------------------
// Loop
// ---------------------------------------------------------------------------

Dll::Dll(const Tables& tables, double period, double vctrl)
    : tables_(tables), period_(period), vctrl_(vctrl), bias_(vctrl), detector_(tables.reset)
{
}

bool Dll::tap_high(double delay, double period)
{
    double since_rise = std::fmod(-delay, period);
    if (since_rise < 0)
        since_rise += period;
    return since_rise < period / 2;
}

Readings Dll::readings() const
{
    const Window& window = tables_.window;
    double        vdd = tables_.vdd;
    return Readings{
        vctrl_ < window.low * vdd,
        vctrl_ > window.high * vdd,
        vctrl_ < window.lock_low * vdd,
        vctrl_ > window.lock_high * vdd,
        tap_high(span_ / 2, period_),
        tap_high(period_ / 2 + span_ / 2, period_),
    };
}

void Dll::apply(const Pulse& pulse, const Controls& controls)
{
    if (controls.preset || !controls.bias_en)
        return;
    double charge = tables_.up_at(controls.pump, vctrl_) * pulse.up -
                    tables_.down_at(controls.pump, vctrl_) * pulse.down;
    move_vctrl(pulse.end, std::clamp(vctrl_ + charge / tables_.capacitance_at(vctrl_), 0.0, tables_.vdd));
}

// ---------------------------------------------------------------------------
// Bias
// ---------------------------------------------------------------------------
// The replica and the stage bias follow vctrl through one pole, whose time
// constant is the lag that the line bench measures on its ramps. vctrl moves
// in steps, so the bias is carried from one step to the next in closed form:
//
//   bias(t) = vctrl + (bias(t0) - vctrl) * exp(-(t - t0) / lag)

double Dll::bias_at(double time) const
{
    double lag = tables_.bias_lag;
    if (lag <= 0)
        return vctrl_;
    double elapsed = std::max(0.0, time - bias_time_);
    return vctrl_ + (bias_ - vctrl_) * std::exp(-elapsed / lag);
}

void Dll::move_vctrl(double time, double vctrl)
{
    bias_      = bias_at(time);
    bias_time_ = std::max(time, bias_time_);
    vctrl_     = vctrl;
}

// The line input rises at the start of the period and in_n half a period
// later. Every line edge is queued, so that a span past the period pairs
// edges as the circuit would.
void Dll::cycle(const Controls& controls)
{
    double start = time_;
    if (controls.preset)
        move_vctrl(start, tables_.vdd);

    // An edge sees the bias at its middle, where the line bench reads vctrl
    // on its ramps. The middle depends on the span, so the span is iterated
    // from the last one, and with no lag the first pass is exact.
    for (int pass = 0; pass < 100; ++pass) {
        double span = tables_.span_at(controls.band, bias_at(start + span_ / 2));
        bool   settled = std::abs(span - span_) < 1e-17;
        span_ = span;
        if (settled)
            break;
    }

    double next     = start + period_;
    double ref      = start + period_ / 2;
    double arm_time = start + controls.arm_at * period_;
    bool   ref_seen = false;
    bool   arm_seen = false;
    line_edge_ = start + span_;
    feedback_.insert(line_edge_ - tables_.offset);

    for (;;) {
        double fb = feedback_.empty() ? std::numeric_limits<double>::infinity() : *feedback_.begin();
        double edge = std::min(fb, ref_seen ? next : ref);
        if (!arm_seen && arm_time <= edge) {
            arm_seen = true;
            detector_.set_arm(controls.arm);
        } else if (!ref_seen && ref <= fb && ref < next) {
            ref_seen = true;
            if (auto pulse = detector_.ref_edge(ref))
                apply(*pulse, controls);
        } else if (fb < next) {
            feedback_.erase(feedback_.begin());
            if (auto pulse = detector_.fb_edge(fb))
                apply(*pulse, controls);
        } else {
            break;
        }
    }
    if (!arm_seen)
        detector_.set_arm(controls.arm);
    time_ = next;
    ++cycles_;
}

}  // namespace kpmodel
