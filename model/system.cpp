// ---------------------------------------------------------------------------
// system.cpp           DLL, lanes and Verilated logic in one run
// ---------------------------------------------------------------------------
#include "system.hpp"

#include "lane.hpp"

#include "Vkinphase_logic.h"

#include <cmath>
#include <stdexcept>

namespace kpmodel {

namespace {

const long bus_limit = 1'000'000;

long floor_div(long value, long divisor)
{
    long quotient = value / divisor;
    if (value % divisor != 0 && value < 0)
        --quotient;
    return quotient;
}

int field(const VlWide<4>& word, int lsb, int width)
{
    int value = 0;
    for (int bit = 0; bit < width; ++bit) {
        int at = lsb + bit;
        value |= ((word[at / 32] >> (at % 32)) & 1u) << bit;
    }
    return value;
}

int field(uint32_t word, int lsb, int width)
{
    return static_cast<int>((word >> lsb) & ((1u << width) - 1));
}

}  // namespace

// ---------------------------------------------------------------------------
// Reset
// ---------------------------------------------------------------------------

System::System(const Tables& tables, const Options& options)
    : tables_(tables),
      options_(options),
      logic_(std::make_unique<Vkinphase_logic>()),
      dll_(tables, options.period, options.vctrl)
{
    if (tables.scope != Scope::full)
        throw std::runtime_error("the logic and lanes need the full tables, not the DLL tables alone");

    // Every reset is driven high first, so that its assertion is a falling
    // edge that the Verilated flops see.
    Vkinphase_logic& top = *logic_;
    top.dll_clk    = 0;
    top.lane_clk   = 0;
    top.pclk       = 0;
    top.dll_rst_n  = 1;
    top.lane_rst_n = 0xF;
    top.presetn    = 1;
    top.psel       = 0;
    top.penable    = 0;
    top.pwrite     = 0;
    top.paddr      = 0;
    top.pwdata     = 0;
    top.dec02      = 0;
    top.dec13      = 0;
    top.eval();
    top.dll_rst_n  = 0;
    top.lane_rst_n = 0;
    top.presetn    = 0;
    top.eval();

    run(64);
    top.dll_rst_n  = 1;
    top.lane_rst_n = 0xF;
    top.presetn    = 1;
    top.eval();
    reset_release_ = time();
}

System::~System()
{
    logic_->final();
}

// ---------------------------------------------------------------------------
// Time
// ---------------------------------------------------------------------------
// The DLL clock is the line input divided by eight. Each input period steps
// the loop, then every running lane, then any pclk edges that fall in it.

void System::run(long count)
{
    for (long i = 0; i < count; ++i) {
        long phase = dll_.cycles() % 8;
        if (phase == 0)
            dll_edge(true);
        else if (phase == 4)
            dll_edge(false);

        Controls present = controls();
        dll_.cycle(present);

        if (present.arm && !arm_seen_) {
            ++armings_;
            first_checked_ = false;
        }
        arm_seen_ = present.arm;
        if (!first_checked_ && dll_.detector().first_edge() != Edge::none) {
            first_checked_ = true;
            if (dll_.detector().first_edge() != Edge::fb)
                ++wrong_first_edges_;
        }

        for (int lane = 0; lane < 4; ++lane)
            if (lanes_[lane].running)
                lane_cycle(lane);

        while (next_pclk_ < dll_.time()) {
            pclk_edge(!pclk_high_);
            next_pclk_ += options_.pclk / 2;
        }
    }
}

bool System::run_until(const std::function<bool()>& done, long limit)
{
    for (long i = 0; i < limit; ++i) {
        if (done())
            return true;
        run(1);
    }
    return done();
}

// ---------------------------------------------------------------------------
// DLL controller
// ---------------------------------------------------------------------------
// The window comparators decide on the same divided clock, so the controller
// takes each comparator reading one logic cycle late. The sampler flops are
// clocked by every input edge and give the last period's reading.

void System::dll_edge(bool rising)
{
    Vkinphase_logic& top = *logic_;
    if (!rising) {
        top.dll_clk = 0;
        top.eval();
        return;
    }

    Readings present = dll_.readings();
    Readings seen    = window_reading_;
    seen.q2 = present.q2;
    seen.q6 = present.q6;
    if (reading_hook)
        reading_hook(seen);

    top.low       = seen.low;
    top.high      = seen.high;
    top.lock_low  = seen.lock_low;
    top.lock_high = seen.lock_high;
    top.q2        = seen.q2;
    top.q6        = seen.q6;
    top.dll_clk   = 1;
    top.eval();
    window_reading_ = present;
}

Controls System::controls() const
{
    const Vkinphase_logic& top = *logic_;
    Controls controls;
    controls.band    = top.band;
    controls.pump    = top.pump;
    controls.bias_en = top.bias_en;
    controls.preset  = top.preset;
    controls.arm     = top.arm;
    controls.arm_at  = options_.arm_phase;
    return controls;
}

bool System::locked() const { return logic_->locked; }
bool System::loss() const { return logic_->loss; }
bool System::cal_fail() const { return logic_->cal_fail; }
bool System::preset() const { return logic_->preset; }
bool System::arm() const { return logic_->arm; }
int  System::band() const { return logic_->band; }

// ---------------------------------------------------------------------------
// Lanes
// ---------------------------------------------------------------------------
// out_0 rises on shifter 0's edge and advances the frame count; q[2] of the
// count is the lane clock. Shifter k loads at out_(k+1) in frame cycles 4
// (transitional) and 5 (final), so shifter 3 loads on out_0 of cycles 5
// and 6. The fine bit loads with the code and delays the shifter's edge by
// half a code (period/256).

void System::start_lane(int lane)
{
    lanes_.at(lane).running = true;
}

std::array<int, 4> System::code_t(int lane) const
{
    std::array<int, 4> codes{};
    for (int k = 0; k < 4; ++k)
        codes[k] = field(logic_->code_t, 28 * lane + 7 * k, 7);
    return codes;
}

std::array<int, 4> System::code_f(int lane) const
{
    std::array<int, 4> codes{};
    for (int k = 0; k < 4; ++k)
        codes[k] = field(logic_->code_f, 28 * lane + 7 * k, 7);
    return codes;
}

std::array<int, 4> System::fine_t(int lane) const
{
    std::array<int, 4> bits{};
    for (int k = 0; k < 4; ++k)
        bits[k] = field(logic_->fine_t, 4 * lane + k, 1);
    return bits;
}

std::array<int, 4> System::fine_f(int lane) const
{
    std::array<int, 4> bits{};
    for (int k = 0; k < 4; ++k)
        bits[k] = field(logic_->fine_f, 4 * lane + k, 1);
    return bits;
}

void System::lane_cycle(int index)
{
    Vkinphase_logic& top    = *logic_;
    LaneState&       lane   = lanes_[index];
    double           period = dll_.period();
    double           start  = dll_.time() - period;
    auto             taps   = tap_delays(dll_.span(), period);

    auto edge = [&](int k) {
        long   turns = floor_div(lane.unwrapped[k], 128);
        int    code  = static_cast<int>(lane.unwrapped[k] - 128 * turns);
        double time  = start + turns * period + shifter_edge(tables_, taps, period, code) +
                      lane.fine[k] * period / 256 + lane.skew[k];
        if (lane.record)
            lane.edges.push_back({k, lane.unwrapped[k], time});
        return time;
    };
    auto load = [&](int k, int when) {
        if (lane.count != when && lane.count != when + 1)
            return;
        bool transitional = lane.count == when;
        int  code = transitional ? code_t(index)[k] : code_f(index)[k];
        lane.fine[k] = transitional ? fine_t(index)[k] : fine_f(index)[k];
        long now  = lane.unwrapped[k] - 128 * floor_div(lane.unwrapped[k], 128);
        long move = ((code - now) % 128 + 192) % 128 - 64;
        lane.unwrapped[k] += move;
    };

    // frame count and lane clock on out_0
    lane.count = (lane.count + 1) & 7;
    uint8_t clock = lane.count & 4 ? 1 : 0;
    if (((top.lane_clk >> index) & 1) != clock) {
        top.lane_clk = (top.lane_clk & ~(1u << index)) | (clock << index);
        top.eval();
        if (!clock && update_hook)
            update_hook(index);
    }

    double s0 = edge(0);
    load(3, 5);
    double s1 = edge(1);
    load(0, 4);
    double s2 = edge(2);
    load(1, 4);
    double s3 = edge(3);
    load(2, 4);

    // duty comparators: out_k is high from shifter k's edge to shifter k+2's
    lane.dec02 = s2 - s0 > period / 2;
    lane.dec13 = s3 - s1 > period / 2;
    top.dec02  = (top.dec02 & ~(1u << index)) | (lane.dec02 << index);
    top.dec13  = (top.dec13 & ~(1u << index)) | (lane.dec13 << index);
}

// ---------------------------------------------------------------------------
// Register bus
// ---------------------------------------------------------------------------
// Setup phase on one pclk edge, access phase on the next, done on the first
// access edge with pready. One idle edge separates transfers.

void System::pclk_edge(bool rising)
{
    Vkinphase_logic& top = *logic_;
    pclk_high_ = rising;
    if (!rising) {
        top.pclk = 0;
        top.eval();
        return;
    }

    Access* finished = nullptr;
    if (bus_phase_ == 2 && top.pready) {
        finished = bus_.front();
        finished->read  = top.prdata;
        finished->error = top.pslverr;
    }
    top.pclk = 1;
    top.eval();

    if (finished) {
        finished->done = true;
        bus_.pop_front();
        top.psel    = 0;
        top.penable = 0;
        bus_phase_  = 0;
    } else if (bus_phase_ == 1) {
        top.penable = 1;
        bus_phase_  = 2;
    } else if (bus_phase_ == 0 && !bus_.empty()) {
        Access* next = bus_.front();
        top.psel    = 1;
        top.penable = 0;
        top.pwrite  = next->write;
        top.paddr   = next->address;
        top.pwdata  = next->data;
        bus_phase_  = 1;
    }
    top.eval();
}

uint32_t System::read(uint32_t address, bool* error)
{
    Access access{false, address, 0};
    bus_.push_back(&access);
    if (!run_until([&] { return access.done; }, bus_limit))
        throw std::runtime_error("register read never completed");
    if (error)
        *error = access.error;
    return access.read;
}

bool System::write(uint32_t address, uint32_t data)
{
    Access access{true, address, data};
    bus_.push_back(&access);
    if (!run_until([&] { return access.done; }, bus_limit))
        throw std::runtime_error("register write never completed");
    return !access.error;
}

}  // namespace kpmodel
