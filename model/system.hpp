// ---------------------------------------------------------------------------
// system.hpp           DLL, lanes and Verilated logic in one run
// ---------------------------------------------------------------------------
#pragma once

#include "dll.hpp"
#include "tables.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <vector>

class Vkinphase_logic;

namespace kpmodel {

// ---------------------------------------------------------------------------
// Lane state
// ---------------------------------------------------------------------------
// Codes are kept unwrapped, so that shifter k's edge of frame cycle j lies
// at j periods plus u/128 of a period whatever the number of turns. A set
// fine bit delays the edge by half a code more.

struct ShifterEdge {
    int    shifter;
    long   unwrapped;
    double time;
};

struct LaneState {
    bool                     running = false;
    int                      count   = 0;
    std::array<long, 4>      unwrapped{0, 32, 64, 96};
    std::array<int, 4>       fine{};
    std::array<double, 4>    skew{};
    bool                     dec02 = false;
    bool                     dec13 = false;
    std::vector<ShifterEdge> edges;
    bool                     record = false;
};

// ---------------------------------------------------------------------------
// Register bus
// ---------------------------------------------------------------------------

struct Access {
    bool     write;
    uint32_t address;
    uint32_t data;
    bool     done  = false;
    bool     error = false;
    uint32_t read  = 0;
};

// ---------------------------------------------------------------------------
// System
// ---------------------------------------------------------------------------

struct Options {
    double period    = 312.5e-12;
    double arm_phase = 0.1;   // share of the period after the line input
    double pclk      = 10e-9;
    double vctrl     = 0;     // vctrl before the first preset
};

class System {
public:
    System(const Tables& tables, const Options& options);
    ~System();

    // Time
    void run(long cycles);
    bool run_until(const std::function<bool()>& done, long limit);
    long cycles() const { return dll_.cycles(); }
    double time() const { return dll_.time(); }
    void set_period(double period) { dll_.set_period(period); }

    // Register bus, through pclk edges while everything else runs
    uint32_t read(uint32_t address, bool* error = nullptr);
    bool     write(uint32_t address, uint32_t data);

    // DLL side
    const Dll&      dll() const { return dll_; }
    Controls        controls() const;
    bool            locked() const;
    bool            loss() const;
    bool            cal_fail() const;
    bool            preset() const;
    bool            arm() const;
    int             band() const;
    long            armings() const { return armings_; }
    long            wrong_first_edges() const { return wrong_first_edges_; }
    double          reset_release() const { return reset_release_; }
    std::function<void(Readings&)> reading_hook;

    // Lanes. update_hook is called after each lane update, with the lane.
    void             start_lane(int lane);
    std::function<void(int)> update_hook;
    LaneState&       lane(int lane) { return lanes_.at(lane); }
    std::array<int, 4> code_t(int lane) const;
    std::array<int, 4> code_f(int lane) const;
    std::array<int, 4> fine_t(int lane) const;
    std::array<int, 4> fine_f(int lane) const;

private:
    void dll_edge(bool rising);
    void lane_cycle(int lane);
    void pclk_edge(bool rising);

    const Tables&                    tables_;
    Options                          options_;
    std::unique_ptr<Vkinphase_logic> logic_;
    Dll                              dll_;
    Readings                         window_reading_{};
    std::array<LaneState, 4>         lanes_;
    std::deque<Access*>              bus_;
    int                              bus_phase_ = 0;
    double                           next_pclk_ = 0;
    bool                             pclk_high_ = false;
    long                             armings_ = 0;
    long                             wrong_first_edges_ = 0;
    bool                             arm_seen_ = false;
    bool                             first_checked_ = true;
    double                           reset_release_ = 0;
};

}  // namespace kpmodel
