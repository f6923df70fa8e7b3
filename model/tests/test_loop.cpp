// ---------------------------------------------------------------------------
// test_loop.cpp        loop gain, detector arming, sampler and taps
// ---------------------------------------------------------------------------
#include "harness.hpp"

#include "dll.hpp"
#include "figures.hpp"
#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

using namespace kptest;
using namespace kpmodel;

namespace {

const double period = 312.5e-12;

// Band 0 of the linear tables: 250 ps less 200 ps/V
double vctrl_for(double span)
{
    return (250e-12 - span) / 200e-12;
}

struct Settling {
    double beta;
    double settled;
};

// Median per-cycle beta about the settled error, from a start 20 ps early
Settling settle(const Tables& tables, int setting)
{
    Dll      dll(tables, period, vctrl_for(period / 2 - 20e-12));
    Controls controls;
    controls.pump = setting;
    dll.cycle(controls);
    controls.arm = true;

    std::vector<double> errors;
    for (int k = 0; k < 300; ++k) {
        dll.cycle(controls);
        errors.push_back(dll.error());
    }
    double settled = errors.back();

    std::vector<double> betas;
    for (int k = 2; k < 12; ++k)
        betas.push_back(1 - (errors[k + 1] - settled) / (errors[k] - settled));
    std::sort(betas.begin(), betas.end());
    return {betas[betas.size() / 2], settled};
}

}  // namespace

// ---------------------------------------------------------------------------
// Loop gain
// ---------------------------------------------------------------------------
// beta = Icp |dspan/dvctrl| / Cloop: 50 uA x 200 ps/V / 100 fF = 0.1, and
// twice that at setting 3

KP_CASE(beta_linear_setting1)
{
    auto tables = load_tables(cases_folder() + "/linear");
    auto result = settle(tables, 1);
    check_near(result.beta, 0.1, 0.002, "beta at 50 uA");
    check_near(result.settled, 0, 0.01e-12, "settled error");
}

KP_CASE(beta_linear_setting3)
{
    auto tables = load_tables(cases_folder() + "/linear");
    auto result = settle(tables, 3);
    check_near(result.beta, 0.2, 0.004, "beta at 100 uA");
}

// 100 fF of load beside the 100 fF loop capacitor halves beta
KP_CASE(beta_with_load)
{
    auto tables = load_tables(overlay("load", "load.tsv"));
    auto result = settle(tables, 1);
    check_near(result.beta, 0.05, 0.001, "beta at 50 uA into 200 fF");
}

KP_CASE(beta_about_settled_offset)
{
    auto tables = load_tables(overlay("offset", "detector.tsv"));
    auto result = settle(tables, 1);
    check_near(result.settled, 3e-12, 0.01e-12, "settled error with a 3 ps detector offset");
    check_near(result.beta, 0.1, 0.002, "beta about the settled error");
}

// ---------------------------------------------------------------------------
// Detector arming
// ---------------------------------------------------------------------------
// With the span preset 56 ps short of T/2, arm reaches the flop before in_n
// in one case and after it in the other. Either way the first edge that the
// cells see is line_out, and vctrl falls (more delay).

void arming(double arm_at)
{
    auto     tables = load_tables(cases_folder() + "/linear");
    double   start = vctrl_for(100e-12);
    Dll      dll(tables, period, start);
    Controls controls;
    controls.pump = 1;
    for (int k = 0; k < 3; ++k)
        dll.cycle(controls);
    check(dll.detector().first_edge() == Edge::none, "the detector saw an edge before arming");

    controls.arm    = true;
    controls.arm_at = arm_at;
    for (int k = 0; k < 3; ++k)
        dll.cycle(controls);
    check(dll.detector().armed(), "the detector did not arm");
    check(dll.detector().first_edge() == Edge::fb, "the first edge after arming was not line_out");
    check(dll.vctrl() < start, "vctrl did not fall after arming");
}

KP_CASE(arming_before_ref)
{
    arming(0.1);
}

KP_CASE(arming_after_ref)
{
    arming(0.7);
}

KP_CASE(detector_pulse_widths)
{
    Detector detector(20e-12);
    detector.set_arm(true);
    check(!detector.ref_edge(0), "the arming edge gave a pulse");
    check(!detector.ref_edge(100e-12), "the first ref edge gave a pulse");
    auto late = detector.fb_edge(130e-12);
    check(late.has_value(), "no pulse for ref then fb");
    check_near(late->up, 50e-12, 1e-18, "up width, line late by 30 ps");
    check_near(late->down, 20e-12, 1e-18, "dn width, line late by 30 ps");
    check(!detector.fb_edge(400e-12), "fb first gave a pulse before ref");
    auto early = detector.ref_edge(410e-12);
    check(early.has_value(), "no pulse for fb then ref");
    check_near(early->up, 20e-12, 1e-18, "up width, line early by 10 ps");
    check_near(early->down, 30e-12, 1e-18, "dn width, line early by 10 ps");
}

// ---------------------------------------------------------------------------
// Sampler and taps
// ---------------------------------------------------------------------------

// The span is 180 ps and the period is chosen around it
KP_CASE(sampler_readings)
{
    auto tables = load_tables(cases_folder() + "/linear");
    struct Row {
        double share;
        bool   q2;
        bool   q6;
    };
    for (Row row : {Row{0.5, false, true}, Row{0.9, false, true}, Row{0.2, false, true}, Row{1.5, true, false}}) {
        Dll      dll(tables, 180e-12 / row.share, vctrl_for(180e-12));
        Controls controls;
        dll.cycle(controls);
        auto reading = dll.readings();
        std::string label = "span of " + std::to_string(row.share) + " T";
        check_near(dll.span(), 180e-12, 1e-16, label);
        check(reading.q2 == row.q2, label + ": q2 wrong");
        check(reading.q6 == row.q6, label + ": q6 wrong");
    }
}

KP_CASE(taps_and_shifter)
{
    auto tables = load_tables(cases_folder() + "/linear");
    auto taps = tap_delays(period / 2, period);
    for (int k = 0; k < 8; ++k)
        check_near(taps[k], k * period / 8, 1e-16, "tap " + std::to_string(k));

    check_near(shifter_edge(tables, taps, period, 8), period / 16, 1e-16, "code 8");
    check_near(shifter_edge(tables, taps, period, 127), 127 * period / 128, 1e-16, "code 127");

    // a span 4 ps long moves tap 0 by 4 ps and tap 1 by 1 ps
    auto long_taps = tap_delays(period / 2 + 4e-12, period);
    check_near(long_taps[0], 4e-12, 1e-16, "tap 0 of a long span");
    check_near(long_taps[1], period / 8 + 1e-12, 1e-16, "tap 1 of a long span");
    check_near(long_taps[5], period / 8 + period / 2 + 1e-12, 1e-16, "tap 5 of a long span");
}

// ---------------------------------------------------------------------------
// Harmonic pairing
// ---------------------------------------------------------------------------
// At 5 GHz band 3 of the linear tables spans 260 to 400 ps, so T/2 is out of
// reach and a start at 1.3 T pairs each in_n with the line edge launched
// before it. The loop then adds delay until the span is 3T/2 (300 ps at
// 0.5 V), where the sampler reads q2 = 1 and q6 = 0.

KP_CASE(harmonic_pairing)
{
    auto     tables = load_tables(cases_folder() + "/linear");
    double   period = 200e-12;
    Dll      dll(tables, period, 0.7);
    Controls controls;
    controls.band = 3;
    controls.pump = 1;
    controls.arm  = true;
    for (int k = 0; k < 400; ++k)
        dll.cycle(controls);
    check_near(dll.span(), 1.5 * period, 0.05e-12, "span after settling");
    check(dll.readings().q2 && !dll.readings().q6, "the sampler did not flag the harmonic");
}

// ---------------------------------------------------------------------------
// Step from a preset state
// ---------------------------------------------------------------------------
// Linear tables at setting 1 (beta 0.1). A line 20 ps early is armed on
// in_n of the arming cycle and first compares the next cycle's edge, and
// each compared edge then takes a tenth of the error away. Arm that reaches
// the flop after in_n waits for the next in_n. A line 20 ps late compares
// the arming cycle's own edge, which the detector pairs with the next in_n,
// so the span grows.

StepRun step_run(double start_error, int phase)
{
    auto   tables = load_tables(cases_folder() + "/linear");
    Preset preset;
    preset.period    = period;
    preset.pump      = 1;
    preset.vctrl     = vctrl_for(period / 2 + start_error);
    preset.arm_cycle = 5;
    preset.phase     = phase;
    return step_from_preset(tables, preset, 40);
}

void expect_step(double start_error, int phase, long first_compared)
{
    auto run = step_run(start_error, phase);
    std::string label = "start " + std::to_string(start_error * 1e12) + " ps, phase " + std::to_string(phase);
    check(run.first_compared == first_compared,
          label + ": first compared cycle " + std::to_string(run.first_compared) + ", expected " +
              std::to_string(first_compared));
    auto compared = run.compared();
    check(compared.size() == static_cast<size_t>(40 - first_compared), label + ": compared edge count");
    check_near(compared[0], start_error, 1e-15, label + ": first compared error");
    check_near(compared[1], 0.9 * start_error, 0.01e-12, label + ": second compared error");
    check_near(compared[2], 0.81 * start_error, 0.01e-12, label + ": third compared error");
}

KP_CASE(step_early_start)
{
    expect_step(-20e-12, 0, 6);
}

KP_CASE(step_late_start)
{
    auto run = step_run(20e-12, 0);
    check(run.first_compared == 5, "first compared cycle " + std::to_string(run.first_compared) + ", expected 5");
    auto compared = run.compared();
    check_near(compared[0], 20e-12, 1e-15, "first compared error");
    check_near(compared[1], 20e-12, 1e-15, "second compared error, before the first pulse ends");
    check(compared[2] > compared[0] + 10e-12, "the late edge was not paired with the next in_n");
}

KP_CASE(step_arm_after_ref)
{
    expect_step(-20e-12, 1, 7);
}

// The same step on the DLL tables alone (band 0 only) must give the same
// edges, and the commands that run the logic must refuse those tables.
KP_CASE(step_dll_tables)
{
    auto   full = load_tables(cases_folder() + "/linear");
    auto   alone = load_tables(cases_folder() + "/dll_only", Scope::dll);
    Preset preset;
    preset.period    = period;
    preset.pump      = 1;
    preset.vctrl     = vctrl_for(period / 2 - 20e-12);
    preset.arm_cycle = 5;
    auto expected = step_from_preset(full, preset, 40);
    auto run      = step_from_preset(alone, preset, 40);
    check(run.first_compared == 6, "first compared cycle " + std::to_string(run.first_compared) + ", expected 6");
    auto compared = run.compared();
    check_near(compared[0], -20e-12, 1e-15, "first compared error");
    check_near(compared[1], -18e-12, 0.01e-12, "second compared error");
    for (size_t k = 0; k < run.errors.size(); ++k)
        check_near(run.errors[k], expected.errors[k], 1e-18, "cycle " + std::to_string(k) + " against full tables");

    preset.band = 1;
    check_throws([&] { step_from_preset(alone, preset, 40); }, "band 1 is not in the span table", "a band left out");
    check_throws([&] { lock_from_reset(alone, 3.2e9, 0); }, "need the full tables", "lock on DLL tables");
    check_throws([&] { track_offset(alone, 3.2e9, 500, 1024); }, "need the full tables", "tracking on DLL tables");
}

KP_CASE(step_never_armed)
{
    auto   tables = load_tables(cases_folder() + "/linear");
    Preset preset;
    preset.arm_cycle = 12;
    check_throws([&] { step_from_preset(tables, preset, 12); }, "arming cycle must lie inside", "arm past the end");
    preset.arm_cycle = 11;
    preset.phase     = 1;
    auto run = step_from_preset(tables, preset, 12);
    check_throws([&] { run.compared(); }, "compared no edge", "arm in the last cycle, after in_n");
}

// ---------------------------------------------------------------------------
// Bias lag
// ---------------------------------------------------------------------------
// Linear tables, band 0, pump idle. The preset steps vctrl from 0.2 V to vdd
// (0.7 V) at the start of a cycle, so the bias in the middle of the edge
// launched k cycles later is 0.7 - 0.5 exp(-(kT + span/2) / lag) and the span
// approaches 110 ps as 100 ps exp(-(kT + span/2) / lag).

std::vector<double> spans_after_step(const Tables& tables)
{
    Dll      dll(tables, period, 0.2);
    Controls controls;
    for (int k = 0; k < 3; ++k)
        dll.cycle(controls);
    check_near(dll.span(), 210e-12, 1e-16, "span before the step");

    controls.preset = true;
    std::vector<double> spans;
    for (int k = 0; k < 6; ++k) {
        dll.cycle(controls);
        spans.push_back(dll.span());
    }
    return spans;
}

KP_CASE(bias_lag_step)
{
    auto tables = load_tables(overlay("lag", "bias.tsv"));
    auto spans  = spans_after_step(tables);
    check(spans[0] > 160e-12 && spans[0] < 200e-12, "the span moved too far or too little in the first cycle");
    for (size_t k = 0; k < spans.size(); ++k) {
        double elapsed = k * period + spans[k] / 2;
        double lag     = -elapsed / std::log((spans[k] - 110e-12) / 100e-12);
        check_near(lag, 300e-12, 0.5e-12, "time constant of the span's approach, cycle " + std::to_string(k));
    }
}

// With no lag every edge takes the span of vctrl at its launch
KP_CASE(bias_lag_zero)
{
    auto tables = load_tables(cases_folder() + "/linear");
    auto spans  = spans_after_step(tables);
    for (size_t k = 0; k < spans.size(); ++k)
        check_near(spans[k], 110e-12, 1e-16, "span after the step, cycle " + std::to_string(k));

    Dll      dll(tables, period, vctrl_for(period / 2 - 20e-12));
    Controls controls;
    controls.pump = 1;
    controls.arm  = true;
    for (int k = 0; k < 30; ++k) {
        double vctrl = dll.vctrl();
        dll.cycle(controls);
        check_near(dll.span(), tables.span_at(0, vctrl), 1e-16, "span of vctrl at launch, cycle " + std::to_string(k));
    }
    check(std::abs(dll.error()) < 2e-12, "the loop did not settle");
}

// A start from the controller's preset, at vdd or a little past it
KP_CASE(step_from_vdd)
{
    auto   tables = load_tables(overlay("lag", "bias.tsv"));
    Preset preset;
    preset.period = period;
    preset.pump   = 1;
    preset.vctrl  = 0.7;
    auto run = step_from_preset(tables, preset, 80);
    auto compared = run.compared();
    check_near(compared[0], 110e-12 - period / 2, 1e-15, "first compared error from vdd");
    check(std::abs(compared.back()) < 0.2 * std::abs(compared[0]), "the loop did not settle from vdd");

    preset.vctrl = 0.714;
    auto past = step_from_preset(tables, preset, 80).compared();
    for (size_t k = 0; k < compared.size(); ++k)
        check_near(past[k], compared[k], 1e-18, "start 14 mV past vdd, edge " + std::to_string(k));

    preset.vctrl = 0.8;
    check_throws([&] { step_from_preset(tables, preset, 80); }, "start vctrl must lie inside", "a start 0.1 V past vdd");
}
