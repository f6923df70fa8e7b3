// ---------------------------------------------------------------------------
// kpmodel.cpp          command line of the event-driven model
// ---------------------------------------------------------------------------
#include "bench.hpp"
#include "dll.hpp"
#include "figures.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace kpmodel;

namespace {

const char* usage =
    "usage: kpmodel COMMAND --tables DIR [options]\n"
    "  lock   --freq GHZ --phase 0|1     lock from reset at one input\n"
    "  sweep  [--low GHZ --high GHZ]     lock over the range, both arming phases\n"
    "  dj     [--freq GHZ --ppm PPM]     deterministic jitter of out_0 while tracking\n"
    "  step   --freq GHZ --band B --pump P --vctrl V [--phase 0|1 --cycles N\n"
    "          --arm-cycle N --errors FILE]\n"
    "                                    per-cycle phase error from a preset state\n"
    "  margin [--freq GHZ --count N --delta D]\n"
    "                                    periods of out_0 through a margin burst\n"
    "  bench  --misses FILE              logic bench, with its listed misses\n"
    "         (--tables is the folder that holds tt, ss and ff)\n";

struct Arguments {
    std::string                        command;
    std::map<std::string, std::string> values;

    std::string text(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw std::runtime_error("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        char*       end   = nullptr;
        double      result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0')
            throw std::runtime_error("--" + name + " takes a number, not '" + value + "'");
        return result;
    }

    double number(const std::string& name, double fallback) const
    {
        return values.count(name) ? number(name) : fallback;
    }
};

Arguments parse(int argc, char** argv)
{
    if (argc < 2)
        throw std::runtime_error("no command");
    Arguments arguments;
    arguments.command = argv[1];
    for (int i = 2; i < argc; i += 2) {
        std::string name = argv[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= argc)
            throw std::runtime_error("options come as --name value, not '" + name + "'");
        arguments.values[name.substr(2)] = argv[i + 1];
    }
    return arguments;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------

int lock(const Arguments& arguments)
{
    Tables tables = load_tables(arguments.text("tables"));
    double frequency = arguments.number("freq") * 1e9;
    int    phase = static_cast<int>(arguments.number("phase", 0));
    auto   result = lock_from_reset(tables, frequency, phase);

    print("locked", result.locked);
    if (result.locked)
        print("lock_time_us", result.time * 1e6);
    print("band", result.band);
    print("vctrl_v", result.vctrl);
    print("inside_lock_window", result.inside);
    print("harmonic", result.harmonic);
    print("held", result.held);
    print("cal_fail", result.cal_fail);
    print("phase_error_ps", result.error * 1e12);
    print("restarts", static_cast<double>(result.restarts));
    print("wrong_first_edges", static_cast<double>(result.wrong_first_edges));
    std::printf("result: %s\n", result.reason().c_str());
    return 0;
}

int sweep(const Arguments& arguments)
{
    Tables tables = load_tables(arguments.text("tables"));
    double low    = arguments.number("low", 2.5) * 1e9;
    double high   = arguments.number("high", 4.0) * 1e9;
    auto   inputs = sweep_inputs(tables, low, high, 16);

    double worst = -1;
    long   failures = 0, wrong = 0;
    for (double input : inputs)
        for (int phase : {0, 1}) {
            auto result = lock_from_reset(tables, input, phase);
            wrong += result.wrong_first_edges;
            if (result.failed()) {
                ++failures;
                std::printf("miss: %.4f GHz, arming phase %d: %s, band %d, vctrl %.3f V\n", input * 1e-9, phase,
                            result.reason().c_str(), result.band, result.vctrl);
            }
            if (result.locked)
                worst = std::max(worst, result.time);
        }
    if (worst < 0)
        throw std::runtime_error("no input locked, so there is no lock time");
    print("sweep_inputs", static_cast<double>(inputs.size()));
    print("sweep_runs", static_cast<double>(2 * inputs.size()));
    print("sweep_wrong_first_edges", static_cast<double>(wrong));
    print("lock_time_us", worst * 1e6);
    print("lock_failures", static_cast<double>(failures));
    return 0;
}

int jitter(const Arguments& arguments)
{
    Tables tables = load_tables(arguments.text("tables"));
    double frequency = arguments.number("freq", 3.2) * 1e9;
    double ppm = arguments.number("ppm", 500);
    auto   tracking = track_offset(tables, frequency, ppm, 32768);
    print("tracking_freq_word", static_cast<double>(freq_word(ppm)));
    print("tracking_advance_codes", tracking.advance);
    print("tracking_largest_step", tracking.largest_step);
    print("tracking_interval_misses", static_cast<double>(tracking.interval_misses));
    print("dj_pp_ps", tracking.dj_pp * 1e12);
    return 0;
}

// The loop alone, as the transistor lock run starts it: band, pump setting
// and vctrl preset, arm rising in the arming cycle at the arming phase. It
// reads the DLL tables alone, which is all that the loop bench characterises.
int step(const Arguments& arguments)
{
    Tables tables = load_tables(arguments.text("tables"), Scope::dll);
    Preset preset;
    preset.period    = 1 / (arguments.number("freq") * 1e9);
    preset.band      = static_cast<int>(arguments.number("band"));
    preset.pump      = static_cast<int>(arguments.number("pump"));
    preset.vctrl     = arguments.number("vctrl");
    preset.arm_cycle = static_cast<int>(arguments.number("arm-cycle", 5));
    preset.phase     = static_cast<int>(arguments.number("phase", 0));
    int cycles = static_cast<int>(arguments.number("cycles", 120));
    auto run = step_from_preset(tables, preset, cycles);
    auto compared = run.compared();

    // compared edges for kpmeas compare
    if (arguments.values.count("errors")) {
        std::string path = arguments.text("errors");
        std::FILE* file = std::fopen(path.c_str(), "w");
        if (!file)
            throw std::runtime_error(path + ": cannot be written");
        std::fprintf(file, "edge error_s # kpmodel step, from the first compared edge (cycle %ld)\n",
                     run.first_compared);
        for (size_t k = 0; k < compared.size(); ++k)
            std::fprintf(file, "%zu %.6e\n", k, compared[k]);
        if (std::fclose(file) != 0)
            throw std::runtime_error(path + ": write failed");
    }

    const auto& errors = run.errors;
    for (int k = 0; k < cycles; ++k) {
        char name[32];
        std::snprintf(name, sizeof name, "error_ps_%03d", k);
        print(name, errors[k] * 1e12);
    }
    double settled = errors.back();
    std::vector<double> betas;
    for (size_t k = run.first_compared; k + 1 < errors.size(); ++k) {
        double distance = errors[k] - settled;
        if (std::abs(distance) > 1e-12)
            betas.push_back(1 - (errors[k + 1] - settled) / distance);
    }
    if (betas.empty())
        throw std::runtime_error("the run never left its settled error, so beta is undefined");
    std::sort(betas.begin(), betas.end());
    print("first_compared_cycle", static_cast<double>(run.first_compared));
    print("settled_error_ps", settled * 1e12);
    print("beta_median", betas[betas.size() / 2]);
    print("vctrl_end_v", run.vctrl_end);
    print("bias_lag_ps", tables.bias_lag * 1e12);
    return 0;
}

int margin(const Arguments& arguments)
{
    Tables tables = load_tables(arguments.text("tables"));
    double frequency = arguments.number("freq", 3.2) * 1e9;
    int    count = static_cast<int>(arguments.number("count", 4));
    int    delta = static_cast<int>(arguments.number("delta", 2));
    auto   run = margin_burst(tables, frequency, count, delta);

    for (const auto& line : margin_table(run))
        std::printf("%s\n", line.c_str());
    print("margin_short_periods", static_cast<double>(run.short_periods));
    print("margin_stretch_periods", static_cast<double>(run.stretch_periods));
    print("margin_other_periods", static_cast<double>(run.other_periods));
    print("margin_frame_apart", run.in_order);
    print("margin_interval_misses", static_cast<double>(run.interval_misses));
    print("margin_worst_interval_error_ps", run.worst_interval * 1e12);
    print("margin_return_codes", static_cast<double>(run.return_codes));
    print("margin_return_error_ps", run.return_error * 1e12);
    print("margin_status_high", static_cast<double>(run.status >> 16));
    print("margin_stressed_periods", static_cast<double>(run.short_periods));
    print("margin_periods", static_cast<double>(8 * (run.short_periods + run.stretch_periods)));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Arguments arguments = parse(argc, argv);
        if (arguments.command == "lock")
            return lock(arguments);
        if (arguments.command == "sweep")
            return sweep(arguments);
        if (arguments.command == "dj")
            return jitter(arguments);
        if (arguments.command == "step")
            return step(arguments);
        if (arguments.command == "margin")
            return margin(arguments);
        if (arguments.command == "bench") {
            std::string misses = arguments.text("misses");
            return run_bench(arguments.text("tables"), misses, std::cout);
        }
        throw std::runtime_error("unknown command '" + arguments.command + "'");
    } catch (const std::exception& error) {
        std::cerr << "kpmodel: " << error.what() << "\n" << usage;
        return 2;
    }
}
