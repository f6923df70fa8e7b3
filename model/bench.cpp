// ---------------------------------------------------------------------------
// bench.cpp            self-checking logic bench around the model
// ---------------------------------------------------------------------------
#include "bench.hpp"

#include "figures.hpp"
#include "system.hpp"

#include "Vkinphase_logic_kinphase_pkg.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace kpmodel {

namespace {

using Map = Vkinphase_logic_kinphase_pkg;

struct Outcome {
    bool                     pass;
    std::string              detail;
    std::vector<std::string> lines = {};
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

// signed distance a - b on the 128-code circle
int circle(int a, int b)
{
    return ((a - b) % 128 + 192) % 128 - 64;
}

std::string hex(uint32_t value)
{
    char text[16];
    std::snprintf(text, sizeof text, "0x%04X", value);
    return text;
}

uint32_t freq_field(long word)
{
    return static_cast<uint32_t>(word) & 0xFFFF;
}

uint32_t dll_control(int preset_length, int release_length)
{
    uint32_t lengths = (0xFu << Map::DLL_PRESET_LSB) | (0x3u << Map::DLL_RELEASE_LSB);
    return (Map::DLL_CTRL_RESET & ~lengths) | (static_cast<uint32_t>(preset_length) << Map::DLL_PRESET_LSB) |
           (static_cast<uint32_t>(release_length) << Map::DLL_RELEASE_LSB) | (1u << Map::DLL_ENABLE_BIT);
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
    uint32_t control = Map::DLL_CTRL_RESET | (1u << Map::DLL_ENABLE_BIT) | (1u << Map::DLL_OVERRIDE_EN_BIT) |
                       (2u << Map::DLL_OVERRIDE_BAND_LSB);
    system.write(Map::ADDR_DLL_CTRL, control);
    system.run_until([&] { return system.arm(); }, 4 * window_cycles());
    int  first = system.band();
    bool locked = lock(system);
    bool pass = system.arm() && first == 2 && locked && system.band() == 2;
    return {pass, format("first armed in band %.0f, locked %.0f in band %.0f", first, locked, system.band())};
}

// Preset and release lengths set through DLL_CTRL. Every preset and release
// from enable to lock must last its length, eight input cycles a controller
// cycle, and arm must rise only after the release. The model holds vctrl at
// vdd for as long as preset is high, so it cannot show whether a short preset
// reaches the rail on transistors.
Outcome short_start(const Tables& tables, int preset_length, int release_length)
{
    System   system(tables, input(typical_input));
    uint32_t control = dll_control(preset_length, release_length);
    system.write(Map::ADDR_DLL_CTRL, control);

    std::vector<long> presets, releases;
    long preset_run = 0, release_run = 0;
    bool armed_early = false;
    system.run_until([&] {
        Controls present = system.controls();
        bool in_preset  = present.bias_en && present.preset;
        bool in_release = present.bias_en && !present.preset && !present.arm;
        if (in_preset) {
            ++preset_run;
        } else if (preset_run) {
            presets.push_back(preset_run);
            armed_early = armed_early || present.arm;
            preset_run = 0;
        }
        if (in_release) {
            ++release_run;
        } else if (release_run) {
            releases.push_back(release_run);
            release_run = 0;
        }
        return system.locked() || system.cal_fail();
    }, static_cast<long>(10e-6 * typical_input));

    double time = system.time() - system.reset_release();
    bool   read_back = system.read(Map::ADDR_DLL_CTRL) == control;

    // lengths seen, in input cycles
    auto lengths = [](const std::vector<long>& runs) {
        std::string text;
        for (long run : runs)
            text += (text.empty() ? "" : ", ") + std::to_string(run);
        return runs.empty() ? std::string("none") : text;
    };
    auto all_equal = [](const std::vector<long>& runs, long cycles) {
        return !runs.empty() && std::all_of(runs.begin(), runs.end(), [&](long run) { return run == cycles; });
    };

    bool pass = read_back && system.locked() && presets.size() >= 2 && presets.size() == releases.size() &&
                !armed_early && all_equal(presets, 8L * preset_length) && all_equal(releases, 8L * release_length) &&
                system.wrong_first_edges() == 0;
    std::string detail = "presets of " + lengths(presets) + " and releases of " + lengths(releases) + " input cycles, ";
    detail += system.locked() ? format("locked in band %.0f at %.3f us", system.band(), time * 1e6) : "no lock";
    detail += format(", %.0f with a wrong first edge", static_cast<double>(system.wrong_first_edges()));
    if (!read_back)
        detail += ", DLL_CTRL read back wrong";
    if (armed_early)
        detail += ", armed as preset fell";
    return {pass, detail};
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
// and out_1's low until trim moves shifter 2 earlier and shifter 3 later,
// half a code a step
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
    double half_code = period / 256;
    bool   pass = trim02 < 0 && trim13 > 0 && worst02 <= half_code && worst13 <= half_code;
    return {pass, format("trim02 %.0f, trim13 %.0f half codes, residual half-period error %.2f and %.2f ps", trim02,
                         trim13, worst02 * 1e12, worst13 * 1e12)};
}

// Words of three codes an update either way are read back as one code, the
// lane steps exactly one code an update at three codes written, and it stops
// within the crossing's few updates once the word returns to zero
Outcome freq_word_limit(const Tables& tables)
{
    auto run = locked_lane(tables);
    if (!run.locked)
        return {false, "no DLL lock"};
    System&  system  = *run.system;
    uint32_t address = lane_address(0, Map::OFFSET_LANE_FREQ);
    long     limit   = Map::FREQ_LIMIT;

    system.write(address, freq_field(-3 * limit));
    uint32_t read_down = system.read(address);
    system.write(address, freq_field(3 * limit));
    uint32_t read_up = system.read(address);
    system.write(lane_address(0, Map::OFFSET_LANE_CTRL), 1u << Map::LANE_ENABLE_BIT);
    system.run(1024);

    LaneState& lane  = system.lane(0);
    long       start = lane.unwrapped[0];
    system.run(8 * 256);
    long advance = lane.unwrapped[0] - start;

    system.write(address, 0);
    system.run(256);
    start = lane.unwrapped[0];
    system.run(8 * 256);
    long after = lane.unwrapped[0] - start;

    bool reads = read_up == freq_field(limit) && read_down == freq_field(-limit);
    bool pass  = reads && advance == 256 && after == 0;
    return {pass, "read back " + hex(read_up) + " for +3 codes and " + hex(read_down) + " for -3, " +
                      format("%.0f codes in 256 updates, %.0f codes in 256 updates after the word returned to zero",
                             static_cast<double>(advance), static_cast<double>(after))};
}

// The word at the register's limit (two codes written, one applied), two
// phase writes of 63 codes each and duty trim together. Shifter 2 is early
// and shifter 3 late by 25 ps, so every trim period asks to move shifter 2
// later, with the step, and shifter 3 earlier, against it. The phase writes
// hold the step at two codes for longer than a trim period, so shifter 2's
// code carry must be held there while shifter 3's goes through. Only code
// moves are counted, because a step of the fine bit alone is never held.
Outcome word_limit_with_phase_and_trim(const Tables& tables)
{
    auto run = locked_lane(tables);
    if (!run.locked)
        return {false, "no DLL lock"};
    System&    system = *run.system;
    LaneState& lane   = system.lane(0);
    const int  step_limit = static_cast<int>(Map::STEP_LIMIT);
    lane.skew[2] = -25e-12;
    lane.skew[3] = 25e-12;

    uint32_t control = (1u << Map::LANE_ENABLE_BIT) | (1u << Map::LANE_TRIM_EN_BIT);
    uint32_t address = lane_address(0, Map::OFFSET_LANE_FREQ);
    system.write(address, freq_field(2 * Map::FREQ_LIMIT));
    bool read_back = system.read(address) == freq_field(Map::FREQ_LIMIT);
    system.write(lane_address(0, Map::OFFSET_LANE_CTRL), control);
    system.run(1024);

    struct Track {
        long updates = 0, rotation = 0, limit_updates = 0;
        int  largest = 0;
        int  trim2_at_limit = 0, trim3_at_limit = 0, trim2_after = 0;
    } track;
    auto last = system.code_f(0);
    system.update_hook = [&](int index) {
        if (index != 0)
            return;
        auto final_codes = system.code_f(0);
        auto transitional = system.code_t(0);
        int  step = circle(final_codes[0], last[0]);
        for (int k = 0; k < 4; ++k)
            track.largest = std::max({track.largest, std::abs(circle(final_codes[k], last[k])),
                                      std::abs(circle(transitional[k], last[k]))});
        int trim2 = circle(final_codes[2], last[2]) - step;
        int trim3 = circle(final_codes[3], last[3]) - step;
        if (step == step_limit) {
            ++track.limit_updates;
            track.trim2_at_limit += trim2;
            track.trim3_at_limit += trim3;
        } else {
            track.trim2_after += trim2;
        }
        track.rotation += step;
        ++track.updates;
        last = final_codes;
    };

    uint32_t phase_address = lane_address(0, Map::OFFSET_LANE_CTRL);
    system.write(phase_address, control | (63u << Map::LANE_PHASE_LSB));
    system.run(8 * 20);
    system.write(phase_address, control | (126u << Map::LANE_PHASE_LSB));
    system.run(8 * 400);
    system.update_hook = nullptr;

    bool paid = track.rotation == track.updates + 126;
    bool pass = read_back && track.largest <= step_limit && paid && track.limit_updates >= 64 &&
                track.trim2_at_limit == 0 && track.trim3_at_limit < 0 && track.trim2_after > 0;
    std::string detail = format("largest move %.0f codes, %.0f codes in %.0f updates with 126 written, ",
                                track.largest, static_cast<double>(track.rotation), static_cast<double>(track.updates));
    detail += format("%.0f updates at the step limit with trim steps %.0f and %.0f, ",
                     static_cast<double>(track.limit_updates), track.trim2_at_limit, track.trim3_at_limit);
    detail += format("shifter 2 trimmed %.0f after", track.trim2_after);
    if (!read_back)
        detail += ", frequency word read back wrong";
    return {pass, detail};
}

// A burst of four periods two codes short and its stretch, at 3.2 GHz on
// lane 0. The codes must show exactly four periods short by two codes, a
// frame apart, one period long by eight, every quarter of each inside the
// rounding of the tracking path, the lane's status answered and done, and
// every edge back on its timing a frame after the stretch. The interval
// errors in time, which the interpolator's nonlinearity adds to, are printed
// with the periods.
Outcome margin_burst_case(const Tables& tables)
{
    const int count = 4, delta = 2;
    auto      run = margin_burst(tables, typical_input, count, delta);

    bool taken   = (run.status >> Map::LANE_TAKEN_BIT) & 1;
    bool done    = (run.status >> Map::LANE_DONE_BIT) & 1;
    bool refused = (run.status >> Map::LANE_REFUSED_BIT) & 1;
    bool busy    = (run.status >> Map::LANE_BUSY_BIT) & 1;
    bool status  = taken && done && !refused && !busy;
    bool pass    = run.short_periods == count && run.stretch_periods == 1 && run.other_periods == 0 && run.in_order &&
                run.interval_misses == 0 && run.return_codes == 0 && run.return_error < 0.01e-12 && status;

    std::string detail = format("%.0f periods short by %.0f codes, %.0f long by %.0f, %.0f others, ",
                                static_cast<double>(run.short_periods), delta,
                                static_cast<double>(run.stretch_periods), count * delta) +
                         format("%.0f interval misses, worst interval error %.2f ps, return error %.3f ps, ",
                                static_cast<double>(run.interval_misses), run.worst_interval * 1e12,
                                run.return_error * 1e12) +
                         format("coverage %.0f of %.0f periods", static_cast<double>(run.short_periods),
                                static_cast<double>(8 * (run.short_periods + run.stretch_periods)));
    if (!run.in_order)
        detail += ", moved periods not a frame apart";
    if (!status)
        detail += ", status " + hex(run.status >> 16) + " in LANE_STATUS[31:16]";

    std::vector<std::string> lines;
    for (const auto& line : margin_table(run))
        lines.push_back("  " + line);
    return {pass, detail, lines};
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
// Listed misses
// ---------------------------------------------------------------------------

std::vector<ListedMiss> load_listed_misses(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot be read");
    auto fail = [&](int line, const std::string& message) {
        throw std::runtime_error(path + ":" + std::to_string(line) + ": " + message);
    };

    std::string text;
    if (!std::getline(in, text))
        fail(1, "empty file");
    std::istringstream header(text);
    std::vector<std::string> names;
    for (std::string word; header >> word;)
        names.push_back(word);
    if (names != std::vector<std::string>{"case", "row", "reason"})
        fail(1, "header must be 'case row reason'");

    std::vector<ListedMiss> misses;
    std::set<std::string>   seen;
    for (int line = 2; std::getline(in, text); ++line) {
        std::istringstream fields(text);
        ListedMiss miss;
        if (!(fields >> miss.name))
            continue;
        fields >> miss.row;
        std::getline(fields >> std::ws, miss.reason);
        if (miss.row.empty() || miss.reason.empty())
            fail(line, "a listed miss needs a case, a pending row and a reason");
        if (miss.row.find(':') != std::string::npos)
            fail(line, "pending row '" + miss.row + "' has a colon, which marks a specification row");
        if (!seen.insert(miss.name).second)
            fail(line, "case " + miss.name + " is listed twice");
        misses.push_back(miss);
    }
    return misses;
}

Tally tally(const std::vector<CaseResult>& results, const std::vector<ListedMiss>& misses)
{
    std::set<std::string> listed;
    for (const auto& miss : misses) {
        bool known = std::any_of(results.begin(), results.end(),
                                 [&](const CaseResult& result) { return result.name == miss.name; });
        if (!known)
            throw std::runtime_error("listed miss " + miss.name + " names no case of the bench");
        listed.insert(miss.name);
    }

    Tally counts;
    for (const auto& result : results) {
        bool is_listed = listed.count(result.name) > 0;
        if (!result.ran) {
            ++counts.not_run;
            ++counts.failures;
        } else if (is_listed) {
            ++(result.pass ? counts.listed_passed : counts.listed_missed);
        } else if (!result.pass) {
            ++counts.failures;
        }
    }
    return counts;
}

// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------
int run_bench(const std::string& folder, const std::string& misses_path, std::ostream& out)
{
    auto misses = load_listed_misses(misses_path);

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
        {"short_preset",                [&] { return short_start(tt, 1, Map::RELEASE_CYCLES); }},
        {"short_preset_and_release",    [&] { return short_start(tt, 1, 1); }},
        {"phase_step_0",                [&] { return phase_step(tt, 0); }},
        {"phase_step_1",                [&] { return phase_step(tt, 1); }},
        {"phase_step_2",                [&] { return phase_step(tt, 2); }},
        {"tracking_plus_500ppm",        [&] { return tracking(tt, 500); }},
        {"tracking_minus_500ppm",       [&] { return tracking(tt, -500); }},
        {"duty_trim",                   [&] { return duty_trim(tt); }},
        {"freq_word_limit",             [&] { return freq_word_limit(tt); }},
        {"word_limit_phase_and_trim",   [&] { return word_limit_with_phase_and_trim(tt); }},
        {"register_access",             [&] { return registers(tt); }},
        {"margin_burst",                [&] { return margin_burst_case(tt); }},
    };

    std::map<std::string, const ListedMiss*> listed;
    for (const auto& miss : misses) {
        bool known = std::any_of(cases.begin(), cases.end(), [&](const auto& entry) { return entry.first == miss.name; });
        if (!known)
            throw std::runtime_error(misses_path + ": listed miss " + miss.name + " names no case of the bench");
        listed[miss.name] = &miss;
    }

    std::vector<CaseResult> results;
    for (const auto& [name, body] : cases) {
        Outcome outcome{false, ""};
        bool    ran = true;
        try {
            outcome = body();
        } catch (const std::exception& error) {
            outcome = {false, std::string("could not run: ") + error.what()};
            ran = false;
        }
        results.push_back({name, outcome.pass, ran});

        std::string verdict = outcome.pass ? "pass" : "FAIL";
        if (ran && listed.count(name))
            verdict = outcome.pass ? "pass, listed as a miss" : "listed miss";
        out << "case " << name << ": " << verdict << " (" << outcome.detail << ")\n";
        for (const auto& line : outcome.lines)
            out << line << "\n";
    }
    Tally counts = tally(results, misses);

    for (const auto& result : results) {
        auto found = listed.find(result.name);
        if (found == listed.end() || !result.ran)
            continue;
        const ListedMiss& miss = *found->second;
        std::string       verdict = result.pass ? "passed, so its list entry and pending row are out of date" : "missed";
        out << "listed miss " << miss.name << ": " << verdict << " (pending row " << miss.row << ": " << miss.reason
            << ")\n";
    }
    out << "failures = " << counts.failures << "\n";
    out << "cases = " << cases.size() << "\n";
    out << "listed_misses = " << counts.listed_missed << "\n";
    out << "listed_misses_passed = " << counts.listed_passed << "\n";
    return counts.not_run ? 1 : 0;
}

}  // namespace kpmodel
