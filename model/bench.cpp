// ---------------------------------------------------------------------------
// bench.cpp            self-checking logic bench around the model
// ---------------------------------------------------------------------------
#include "bench.hpp"

#include "figures.hpp"
#include "system.hpp"

#include "Vkinphase_logic_kinphase_pkg.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <vector>

namespace kpmodel {

namespace {

using Map = Vkinphase_logic_kinphase_pkg;

struct Outcome {
    bool        pass;
    std::string detail;
};

const double typical_input = 3.2e9;

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

long window_cycles()
{
    return 8L << Map::WINDOW_LOG2_DEFAULT;
}

int signed_field(uint32_t word, int lsb, int width)
{
    int value = static_cast<int>((word >> lsb) & ((1u << width) - 1));
    return value >= (1 << (width - 1)) ? value - (1 << width) : value;
}

Options input(double frequency, int phase = 0)
{
    Options options;
    options.period    = 1 / frequency;
    options.arm_phase = arm_share(phase);
    return options;
}

bool lock(System& system, double limit = 10e-6)
{
    double frequency = 1 / system.dll().period();
    system.run_until([&] { return system.locked() || system.cal_fail(); }, static_cast<long>(limit * frequency));
    return system.locked();
}

// Status crosses to pclk through a handshake, so the read waits for it
long restarts(System& system)
{
    system.run(1024);
    return (system.read(Map::ADDR_DLL_STATUS) >> Map::STATUS_RESTARTS_LSB) & 0xFF;
}

uint32_t lane_address(int lane, uint32_t offset)
{
    return Map::ADDR_LANE_BASE + lane * Map::LANE_STRIDE + offset;
}

// ---------------------------------------------------------------------------
// DLL cases
// ---------------------------------------------------------------------------

Outcome cold_start(const Tables& tables, int phase)
{
    auto result = lock_from_reset(tables, typical_input, phase);
    bool pass = !result.failed() && result.wrong_first_edges == 0 && result.armings > 0 && result.time <= 2e-6;
    return {pass, result.reason() + format(", band %.0f, %.3f us, %.0f armings, %.0f with a wrong first edge", result.band,
                                           result.time * 1e6, static_cast<double>(result.armings),
                                           static_cast<double>(result.wrong_first_edges))};
}

// One percent below the input whose band 0 lock sits on the lock window's
// slow threshold, so band 0 settles about 8 mV (tt) past that threshold and
// inside the loss window
Outcome slow_threshold(const Tables& tables)
{
    double span  = tables.span_at(0, tables.window.lock_low * tables.vdd) - tables.offset;
    double input = 0.99 / (2 * span);
    auto   result = lock_from_reset(tables, input, 0);
    bool   pass = !result.failed() && result.band == 1;
    return {pass, result.reason() + format(" at %.4f GHz, band %.0f, vctrl %.3f of vdd", input * 1e-9, result.band,
                                           result.vctrl / tables.vdd)};
}

Outcome fast_start_low_input(const Tables& tables)
{
    auto result = lock_from_reset(tables, 2.5e9, 0);
    return {!result.failed() && !result.cal_fail,
            result.reason() + format(", band %.0f, vctrl %.3f of vdd, %.3f us, %.0f restarts", result.band,
                                     result.vctrl / tables.vdd, result.time * 1e6,
                                     static_cast<double>(result.restarts))};
}

// A whole window of wrong sampler readings while locked
Outcome harmonic(const Tables& tables)
{
    System system(tables, input(typical_input));
    enable_dll(system);
    if (!lock(system))
        return {false, "no lock before the harmonic readings"};
    long before = restarts(system);

    system.reading_hook = [](Readings& reading) {
        reading.q2 = true;
        reading.q6 = false;
    };
    bool dropped = system.run_until([&] { return !system.locked(); }, 3 * window_cycles());
    system.reading_hook = nullptr;
    bool loss = system.loss();
    long after = restarts(system);
    bool relocked = lock(system);
    bool pass = dropped && loss && after == before + 1 && relocked;
    return {pass, format("lock dropped %.0f, loss %.0f, restarts %.0f to %.0f", dropped, loss,
                         static_cast<double>(before), static_cast<double>(after)) +
                      (relocked ? ", locked again" : ", no lock after")};
}

// The search must stop: cal_fail stays, band and preset hold, no lock
Outcome calibration_fails(const Tables& tables, double frequency)
{
    System system(tables, input(frequency));
    enable_dll(system);
    bool ever_locked = false;
    system.run_until([&] {
        ever_locked = ever_locked || system.locked();
        return system.cal_fail();
    }, static_cast<long>(20e-6 * frequency));
    if (!system.cal_fail())
        return {false, format("no cal_fail after 20 us, band %.0f", system.band())};

    double failed_at = system.time() - system.reset_release();
    int    band = system.band();
    bool   still = true;
    for (long i = 0; i < 4 * window_cycles(); ++i) {
        system.run(1);
        ever_locked = ever_locked || system.locked();
        still = still && system.cal_fail() && system.band() == band && system.preset() && !system.arm();
    }
    bool pass = still && !ever_locked;
    return {pass, format("cal_fail at %.3f us in band %.0f, held %.0f, locked %.0f", failed_at * 1e6, band, still,
                         ever_locked)};
}

// An input step after lock at 3.2 GHz, to PERIOD, which must drop lock and
// relock in a higher band with loss set
Outcome step_out_of_band(const Tables& tables, double period)
{
    System system(tables, input(typical_input));
    enable_dll(system);
    if (!lock(system))
        return {false, "no lock before the input step"};
    int first_band = system.band();

    system.set_period(period);
    bool dropped = system.run_until([&] { return !system.locked(); }, 4 * window_cycles());
    bool loss = system.loss();
    bool relocked = lock(system);
    bool pass = dropped && loss && relocked && system.loss() && system.band() > first_band;
    return {pass, format("band %.0f, step to %.3f GHz, lock dropped %.0f, loss %.0f", first_band, 1e-9 / period,
                         dropped, loss) +
                      format(", locked again in band %.0f", system.band()) +
                      (system.loss() ? ", loss still set" : ", loss cleared")};
}

// An input step that takes band 1's lock below the loss window
Outcome loss_of_lock(const Tables& tables)
{
    return step_out_of_band(tables, 1 / 2.5e9);
}

// The same with the period taken from the table: T/2 is 5 % longer than
// band 1's span at the loss threshold
Outcome loss_of_lock_past_threshold(const Tables& tables)
{
    return step_out_of_band(tables, 2 * 1.05 * tables.span_at(1, tables.window.low * tables.vdd));
}

Outcome override_band(const Tables& tables)
{
    System system(tables, input(typical_input));
    uint32_t control = (Map::WINDOW_LOG2_DEFAULT << Map::DLL_WINDOW_LOG2_LSB) | (1u << Map::DLL_ENABLE_BIT) |
                       (1u << Map::DLL_OVERRIDE_EN_BIT) | (2u << Map::DLL_OVERRIDE_BAND_LSB);
    system.write(Map::ADDR_DLL_CTRL, control);
    system.run_until([&] { return system.arm(); }, 4 * window_cycles());
    int  first = system.band();
    bool locked = lock(system);
    bool pass = system.arm() && first == 2 && locked && system.band() == 2;
    return {pass, format("first armed in band %.0f, locked %.0f in band %.0f", first, locked, system.band())};
}

// ---------------------------------------------------------------------------
// Lane cases
// ---------------------------------------------------------------------------

struct LaneRun {
    std::unique_ptr<System> system;
    bool                    locked = false;
};

LaneRun locked_lane(const Tables& tables)
{
    LaneRun run;
    run.system = std::make_unique<System>(tables, input(typical_input));
    enable_dll(*run.system);
    run.locked = lock(*run.system);
    run.system->start_lane(0);
    return run;
}

// A static phase change of dP codes, walked in as one step
Outcome phase_step(const Tables& tables, int codes)
{
    auto run = locked_lane(tables);
    if (!run.locked)
        return {false, "no DLL lock"};
    System& system = *run.system;
    system.write(lane_address(0, Map::OFFSET_LANE_CTRL), 1u << Map::LANE_ENABLE_BIT);
    system.run(2048);

    LaneState& lane = system.lane(0);
    lane.record = true;
    long start = lane.unwrapped[0];
    system.write(lane_address(0, Map::OFFSET_LANE_CTRL),
                 (1u << Map::LANE_ENABLE_BIT) | (static_cast<uint32_t>(codes) << Map::LANE_PHASE_LSB));
    system.run(2048);
    lane.record = false;

    auto check = check_intervals(lane.edges);
    long moved = lane.unwrapped[0] - start;

    // the transitional period in time: each interval against a quarter period
    double code_time = system.dll().period() / 128;
    double worst = 0;
    for (size_t at = 0; at + 4 < lane.edges.size(); at += 4)
        if (lane.edges[at + 4].unwrapped != lane.edges[at].unwrapped)
            for (int k = 0; k < 4; ++k) {
                double interval = lane.edges[at + k + 1].time - lane.edges[at + k].time;
                double expected = system.dll().period() / 4 + codes * code_time / 4;
                worst = std::max(worst, std::abs(interval - expected));
            }

    bool pass = check.misses == 0 && moved == codes && check.updates == (codes ? 1 : 0);
    return {pass, format("moved %.0f codes in %.0f updates, %.0f missed periods, worst interval error %.2f ps",
                         static_cast<double>(moved), static_cast<double>(check.updates),
                         static_cast<double>(check.misses), worst * 1e12)};
}

Outcome tracking(const Tables& tables, double ppm)
{
    auto   result = track_offset(tables, typical_input, ppm, 16384);
    double expected = freq_word(ppm) / 1024.0;
    bool   pass = result.interval_misses == 0 && result.largest_step <= 2 &&
                std::abs(result.advance - expected) < 0.02;
    return {pass, format("advance %.4f codes an update against %.4f, largest step %.0f, %.0f missed periods", result.advance,
                         expected, result.largest_step, static_cast<double>(result.interval_misses)) +
                      format(", dj %.2f ps", result.dj_pp * 1e12)};
}

// Shifter 2 late by 5 ps and shifter 3 early by 4 ps: out_0's duty is high
// and out_1's low until trim moves shifter 2 earlier and shifter 3 later
Outcome duty_trim(const Tables& tables)
{
    auto run = locked_lane(tables);
    if (!run.locked)
        return {false, "no DLL lock"};
    System&    system = *run.system;
    LaneState& lane = system.lane(0);
    lane.skew[2] = 5e-12;
    lane.skew[3] = -4e-12;
    system.write(lane_address(0, Map::OFFSET_LANE_CTRL), (1u << Map::LANE_ENABLE_BIT) | (1u << Map::LANE_TRIM_EN_BIT));
    system.run(32768);

    uint32_t status = system.read(lane_address(0, Map::OFFSET_LANE_STATUS));
    int      trim02 = signed_field(status, Map::LANE_TRIM02_LSB, Map::TRIM_WIDTH);
    int      trim13 = signed_field(status, Map::LANE_TRIM13_LSB, Map::TRIM_WIDTH);

    lane.record = true;
    lane.edges.clear();
    system.run(64);
    lane.record = false;
    double period = system.dll().period();
    double worst02 = 0, worst13 = 0;
    for (size_t at = 0; at + 4 < lane.edges.size(); at += 4) {
        worst02 = std::max(worst02, std::abs(lane.edges[at + 2].time - lane.edges[at].time - period / 2));
        worst13 = std::max(worst13, std::abs(lane.edges[at + 3].time - lane.edges[at + 1].time - period / 2));
    }
    double code_time = period / 128;
    bool   pass = trim02 < 0 && trim13 > 0 && worst02 <= code_time && worst13 <= code_time;
    return {pass, format("trim02 %.0f, trim13 %.0f, residual half-period error %.2f and %.2f ps", trim02, trim13,
                         worst02 * 1e12, worst13 * 1e12)};
}

// ---------------------------------------------------------------------------
// Register access
// ---------------------------------------------------------------------------

Outcome registers(const Tables& tables)
{
    System system(tables, input(typical_input));
    std::vector<std::string> faults;
    auto expect = [&](bool condition, const std::string& what) {
        if (!condition)
            faults.push_back(what);
    };

    bool error = false;
    expect(system.read(Map::ADDR_ID, &error) == Map::ID_VALUE && !error, "identity");
    expect(system.read(Map::ADDR_DLL_CTRL) == Map::DLL_CTRL_RESET, "DLL control reset value");
    expect(system.read(Map::ADDR_DLL_PUMP) == Map::DLL_PUMP_RESET, "pump reset value");
    expect(system.write(Map::ADDR_DLL_PUMP, 0xE4) && system.read(Map::ADDR_DLL_PUMP) == 0xE4, "pump write");
    expect(system.write(lane_address(3, Map::OFFSET_LANE_FREQ), 0xFDF4) &&
               system.read(lane_address(3, Map::OFFSET_LANE_FREQ)) == 0xFDF4,
           "lane 3 frequency word");
    expect(!system.write(Map::ADDR_ID, 1), "identity write refused");
    expect(!system.write(Map::ADDR_DLL_STATUS, 1), "status write refused");
    system.read(Map::ADDR_DLL_CTRL + 2, &error);
    expect(error, "misaligned read refused");
    system.read(0xF0, &error);
    expect(error, "unmapped read refused");

    // the pump settings written above must follow the band once the DLL runs
    enable_dll(system);
    system.run_until([&] { return system.arm(); }, 4 * window_cycles());
    system.run(1024);
    uint32_t status = system.read(Map::ADDR_DLL_STATUS);
    uint32_t band = (status >> Map::STATUS_BAND_LSB) & 3;
    expect(((status >> Map::STATUS_BIAS_EN_BIT) & 1) && ((status >> Map::STATUS_PUMP_LSB) & 3) == ((0xE4 >> (2 * band)) & 3),
           "status after enable");

    std::string detail = faults.empty() ? "every access as expected" : "failed:";
    for (const auto& fault : faults)
        detail += " " + fault + ";";
    return {faults.empty(), detail};
}

}  // namespace

// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------

int run_bench(const std::string& folder, std::ostream& out)
{
    std::map<std::string, Tables> tables;
    for (const char* corner : {"tt", "ss", "ff"})
        tables[corner] = load_tables(folder + "/" + corner);
    const Tables& tt = tables.at("tt");
    const Tables& ss = tables.at("ss");
    const Tables& ff = tables.at("ff");

    std::vector<std::pair<std::string, std::function<Outcome()>>> cases = {
        {"cold_start_arm_before_ref",   [&] { return cold_start(tt, 0); }},
        {"cold_start_arm_after_ref",    [&] { return cold_start(tt, 1); }},
        {"lock_past_slow_threshold",    [&] { return slow_threshold(tt); }},
        {"ff_2g5_from_band0",           [&] { return fast_start_low_input(ff); }},
        {"harmonic_forces_restart",     [&] { return harmonic(tt); }},
        {"cal_fail_below_every_band",   [&] { return calibration_fails(tt, 1.2e9); }},
        {"cal_fail_above_every_band",   [&] { return calibration_fails(ss, 5.0e9); }},
        {"loss_of_lock",                [&] { return loss_of_lock(tt); }},
        {"loss_of_lock_past_threshold", [&] { return loss_of_lock_past_threshold(tt); }},
        {"override_band",               [&] { return override_band(ff); }},
        {"phase_step_0",                [&] { return phase_step(tt, 0); }},
        {"phase_step_1",                [&] { return phase_step(tt, 1); }},
        {"phase_step_2",                [&] { return phase_step(tt, 2); }},
        {"tracking_plus_500ppm",        [&] { return tracking(tt, 500); }},
        {"tracking_minus_500ppm",       [&] { return tracking(tt, -500); }},
        {"duty_trim",                   [&] { return duty_trim(tt); }},
        {"register_access",             [&] { return registers(tt); }},
    };

    int failures = 0, broken = 0;
    for (const auto& [name, body] : cases) {
        Outcome outcome{false, ""};
        try {
            outcome = body();
        } catch (const std::exception& error) {
            outcome = {false, std::string("could not run: ") + error.what()};
            ++broken;
        }
        if (!outcome.pass)
            ++failures;
        out << "case " << name << ": " << (outcome.pass ? "pass" : "FAIL") << " (" << outcome.detail << ")\n";
    }
    out << "failures = " << failures << "\n";
    out << "cases = " << cases.size() << "\n";
    return broken ? 1 : 0;
}

}  // namespace kpmodel
