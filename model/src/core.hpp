// =============================================================================
// core.hpp    half-rate receiver core driven by the pad waveform
// =============================================================================
#pragma once

#include "params.hpp"

#include <array>
#include <cstdint>
#include <vector>

namespace lrx {

// Codes as lrx_top drives them, two's complement already decoded
struct Codes {
    int ctle = 0;
    int h1 = 0;
    int h2 = 0;
    int dlev = 0;
    std::array<int, 4> trim{};  // de do ee eo
};

struct Controls {
    bool pd = true;
    bool cal = false;
    Codes codes;
};

// One ck4 period of both demuxes, bit k is bit 8 w + k, bit 0 the earliest
struct Word {
    std::uint8_t q = 0;
    std::uint8_t e = 0;
};

struct CoreOptions {
    double phase_ps = 0.0;  // sampling instant of bit 0 from the stream origin
    bool noise = true;
    bool jitter = true;
    std::uint64_t seed = 1;
    bool settled = false;   // front end valid from the start, for eye runs
    bool record = false;    // keep the input and the tap history for summer_output

    // noise-free, settled and recorded, for eyes read from summer_output
    static CoreOptions recorded(double phase_ps)
    {
        CoreOptions options;
        options.phase_ps = phase_ps;
        options.noise = false;
        options.jitter = false;
        options.settled = true;
        options.record = true;
        return options;
    }
};

// Seeded normal deviates, the same sequence on every host
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed);
    double next();

private:
    std::uint64_t uniform_bits();

    std::array<std::uint64_t, 4> state_{};
    double spare_ = 0.0;
    bool has_spare_ = false;
};

// Tap current of one summer, first-order settling after each decision
class Tap {
public:
    Tap(double tau_ps, bool keep);
    void schedule(double time, double target);
    double value(double t) const;

private:
    struct Segment {
        double start;
        double from;
        double to;
    };
    double settle(const Segment& segment, double t) const;

    double tau_;
    bool keep_;
    std::vector<Segment> segments_;
};

class Core {
public:
    Core(const Params& params, const CoreOptions& options);

    // Pad samples i = first .. first + count - 1, sample i at i fe_dt. A block
    // carries on from the last one or starts a new stretch further on.
    void feed(std::int64_t first, const double* samples, std::size_t count);
    std::int64_t fed_end() const { return buffer_first_ + static_cast<std::int64_t>(buffer_.size()); }

    // samples the next word may read, inclusive
    std::int64_t first_needed() const;
    std::int64_t last_needed() const;

    Word step(const Controls& controls);

    std::int64_t next_bit() const { return next_word_ * 8; }
    double bit_time_ps(std::int64_t n) const { return static_cast<double>(n) * params_.ui_ps + options_.phase_ps; }

    // summer output of phase 0 (even) or 1 (odd) in data mode in mV, path
    // offset and taps included, for recorded runs: summer_signal is what the
    // slicers decide on, summer_output adds the data slicer's kickback after
    // each of its decisions, as the summer's node carries it
    double summer_signal(int phase, double t_ps) const;
    double summer_output(int phase, double t_ps) const;

    // pad differential to summer output without taps or offset, mV
    double front_end(int phase, double t_ps) const;

private:
    void require_fed(std::int64_t first, std::int64_t last) const;
    double fir_at(std::int64_t i) const;
    void fir_pair(std::int64_t i, double& u0, double& u1) const;
    double dc_transfer(int phase, double pad_mv) const;
    double tap_weight(int tap, int code) const;

    Params params_;
    CoreOptions options_;
    std::vector<double> fir_reversed_;
    double gain_;
    double jitter_limit_ps_;

    std::vector<double> buffer_;
    std::int64_t buffer_first_ = 0;
    mutable std::vector<double> fir_cache_;  // recorded runs

    Gaussian noise_;
    Gaussian jitter_;
    std::array<Tap, 2> tap1_;  // per summer, driven by the other phase
    std::array<Tap, 2> tap2_;  // per summer, driven by its own phase
    struct Decision {
        double time;  // sampling instant, ps
        double sign;  // +1 for a 1, -1 for a 0
    };
    std::array<std::vector<Decision>, 2> decisions_;  // data slicers, recorded runs

    std::int64_t next_word_ = 0;
    bool powered_down_ = true;
    double pd_fall_ps_ = 0.0;
    Word held_;
};

}  // namespace lrx
