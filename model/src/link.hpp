// =============================================================================
// link.hpp    core and Verilated logic closed word by word
// =============================================================================
#pragma once

#include "core.hpp"
#include "logic.hpp"
#include "params.hpp"
#include "pattern.hpp"

#include <cstdint>
#include <fstream>
#include <functional>
#include <memory>
#include <string>

namespace lrx {

struct LinkOptions {
    double phase_ps = 0.0;  // sampling instant of bit 0 after its start
    int seed = 1;           // PRBS7 seed of the transmitter, and of noise and jitter
    bool noise = true;
    bool jitter = true;
    std::string trace_path;
};

// PRBS7 from power-up through the pad pulse into the core, and the core's
// words into lrx_top. Time counts from power-up in whole ck4 periods.
class Link {
public:
    Link(const Params& params, const Pulse& pulse, const LinkOptions& options);

    double now_us() const;
    double word_us() const { return 8.0 * params_.ui_ps * 1e-6; }

    void set_reset(bool high);
    void set_sleep(bool high);
    void write_register(int address, int value);
    int read_register(int address);

    void run_word();
    void run_for(double us);
    // false when the limit came first
    bool run_until(const std::function<bool(const LogicPins&)>& done, double limit_us);

    const LogicPins& pins() const { return pins_; }

    // STATUS as the read port last gave it, one word clock behind the sequencer
    int state() const { return logic_.status() & 0xf; }

    // states that STATUS has shown since the mark
    void mark_states() { states_seen_ = 1u << state(); }
    bool state_seen(State state) const { return (states_seen_ >> static_cast<int>(state)) & 1u; }

    // q against the bits sent, over words in which data_valid was high
    void restart_check();
    std::int64_t errors() const { return errors_; }
    std::int64_t bits_checked() const { return checked_; }
    double last_error_us() const { return last_error_us_; }

    // wall-clock time of the core alone, the pattern generator left out
    std::int64_t core_bits() const { return core_bits_; }
    double core_seconds() const { return core_seconds_ - pattern_seconds_; }

private:
    void feed();
    void refresh();
    void trace();

    Params params_;
    PadPattern pattern_;
    Core core_;
    Logic logic_;
    LinkOptions options_;

    LogicPins pins_;
    bool reset_ = false;
    bool sleep_ = false;
    unsigned states_seen_ = 0;
    std::int64_t word_ = 0;
    bool fed_ = false;
    std::vector<double> block_;

    std::int64_t errors_ = 0;
    std::int64_t checked_ = 0;
    double last_error_us_ = -1.0;

    std::int64_t core_bits_ = 0;
    double core_seconds_ = 0.0;
    double pattern_seconds_ = 0.0;

    std::unique_ptr<std::ofstream> trace_;
    std::string traced_;
};

// -----------------------------------------------------------------------------
// Bench sequences
// -----------------------------------------------------------------------------
struct BenchTiming {
    double reset_hold_us = 0.1;   // reset held from power-up
    double check_us = 1.6;        // error-free stretch that data must show (20 000 bits)
    double wake_window_us = 20.0; // bound on wake to error-free data
    double idle_us = 3.0;         // time spent in idle before a wake
};

// data declared and then error-free for check_us, counted from start_us
struct Settling {
    bool declared = false;
    bool error_free = false;
    double declared_us = 0.0;  // from start
    double ready_us = 0.0;     // from start, after the last error
    std::int64_t errors = 0;   // after declaring
    std::int64_t bits = 0;     // compared after declaring
};

Settling settle_data(Link& link, double start_us, double window_us, const BenchTiming& timing);

// reset released, POL written, time of the release
double cold_start(Link& link, const Params& params, const BenchTiming& timing);

// the bound on reset release to data declared, from the logic's own timers
double training_bound_us(Link& link);

}  // namespace lrx
