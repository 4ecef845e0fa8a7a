// =============================================================================
// core.cpp    half-rate receiver core driven by the pad waveform
// =============================================================================
#include "core.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace lrx {

namespace {

std::uint64_t splitmix(std::uint64_t& x)
{
    x += 0x9e3779b97f4a7c15ull;
    std::uint64_t z = x;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}

std::uint64_t rotate(std::uint64_t x, int k)
{
    return (x << k) | (x >> (64 - k));
}

// seed streams of noise and jitter apart, so switching one off leaves the other
constexpr std::uint64_t noise_stream = 0x6e6f697365ull;
constexpr std::uint64_t jitter_stream = 0x6a69747465ull;

// a draw beyond this many sigma is clipped, so the samples read stay known
constexpr double jitter_clip_sigma = 8.0;

}  // namespace

// -----------------------------------------------------------------------------
// Gaussian
// -----------------------------------------------------------------------------
Gaussian::Gaussian(std::uint64_t seed)
{
    for (auto& word : state_)
        word = splitmix(seed);
}

// xoshiro256**
std::uint64_t Gaussian::uniform_bits()
{
    const std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
    const std::uint64_t t = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= t;
    state_[3] = rotate(state_[3], 45);
    return result;
}

// Marsaglia's polar method
double Gaussian::next()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double u, v, s;
    do {
        u = 2.0 * static_cast<double>(uniform_bits() >> 11) * 0x1.0p-53 - 1.0;
        v = 2.0 * static_cast<double>(uniform_bits() >> 11) * 0x1.0p-53 - 1.0;
        s = u * u + v * v;
    } while (s >= 1.0 || s == 0.0);
    const double scale = std::sqrt(-2.0 * std::log(s) / s);
    spare_ = v * scale;
    has_spare_ = true;
    return u * scale;
}

// -----------------------------------------------------------------------------
// Tap
// -----------------------------------------------------------------------------
Tap::Tap(double tau_ps, bool keep) : tau_(tau_ps), keep_(keep)
{
    segments_.push_back({-std::numeric_limits<double>::infinity(), 0.0, 0.0});
}

double Tap::settle(const Segment& segment, double t) const
{
    if (t <= segment.start)
        return segment.from;
    const double elapsed = t - segment.start;
    if (tau_ <= 0.0 || elapsed > 40.0 * tau_)
        return segment.to;
    return segment.to + (segment.from - segment.to) * std::exp(-elapsed / tau_);
}

// Decisions of one slicer arrive in time order, so each blend starts from
// the value that the last one had reached.
void Tap::schedule(double time, double target)
{
    const Segment& last = segments_.back();
    segments_.push_back({time, settle(last, time), target});
    if (!keep_ && segments_.size() > 64)
        segments_.erase(segments_.begin(), segments_.end() - 8);
}

double Tap::value(double t) const
{
    if (keep_) {
        const auto after = std::upper_bound(segments_.begin(), segments_.end(), t,
                                            [](double time, const Segment& s) { return time < s.start; });
        return settle(*(after - 1), t);
    }
    for (auto s = segments_.rbegin(); s != segments_.rend(); ++s)
        if (s->start <= t)
            return settle(*s, t);
    return segments_.front().from;
}

// -----------------------------------------------------------------------------
// Core
// -----------------------------------------------------------------------------
Core::Core(const Params& params, const CoreOptions& options)
    : params_(params),
      options_(options),
      fir_reversed_(params.fe_fir.rbegin(), params.fe_fir.rend()),
      gain_(params.fir_gain()),
      jitter_limit_ps_(options.jitter ? jitter_clip_sigma * params.rj_ps_rms : 0.0),
      noise_(options.seed ^ noise_stream),
      jitter_(options.seed ^ jitter_stream),
      tap1_{Tap(params.tap_tau_ps, options.record), Tap(params.tap_tau_ps, options.record)},
      tap2_{Tap(params.tap_tau_ps, options.record), Tap(params.tap_tau_ps, options.record)}
{
    if (options.settled) {
        powered_down_ = false;
        pd_fall_ps_ = -std::numeric_limits<double>::infinity();
    }
}

std::int64_t Core::first_needed() const
{
    const double t = bit_time_ps(next_bit()) - jitter_limit_ps_;
    return static_cast<std::int64_t>(std::floor(t / params_.fe_dt_ps)) -
           static_cast<std::int64_t>(fir_reversed_.size());
}

std::int64_t Core::last_needed() const
{
    const double t = bit_time_ps(next_bit() + 7) + jitter_limit_ps_;
    return static_cast<std::int64_t>(std::floor(t / params_.fe_dt_ps)) + 1;
}

void Core::feed(std::int64_t first, const double* samples, std::size_t count)
{
    if (first < fed_end() && !buffer_.empty())
        throw ModelError("pad samples fed twice (block starts at " + std::to_string(first) + ", " +
                         std::to_string(fed_end()) + " expected)");
    if (first > fed_end() || buffer_.empty()) {
        if (options_.record && !buffer_.empty())
            throw ModelError("a recorded run needs one unbroken stretch of pad samples");
        buffer_.clear();
        fir_cache_.clear();
        buffer_first_ = first;
    }

    // Samples that no later word reads are dropped in large steps.
    const std::int64_t keep = first_needed();
    const std::int64_t stale = keep - buffer_first_;
    if (!options_.record && stale > 65536 && stale > static_cast<std::int64_t>(buffer_.size()) / 2) {
        const std::int64_t drop = std::min<std::int64_t>(stale, static_cast<std::int64_t>(buffer_.size()));
        buffer_.erase(buffer_.begin(), buffer_.begin() + drop);
        buffer_first_ += drop;
    }
    for (std::size_t i = 0; i < count; ++i)
        if (!std::isfinite(samples[i]))
            throw ModelError("pad sample " + std::to_string(first + static_cast<std::int64_t>(i)) + " is not finite");
    buffer_.insert(buffer_.end(), samples, samples + count);
    if (options_.record)
        fir_cache_.resize(buffer_.size(), std::numeric_limits<double>::quiet_NaN());
}

void Core::require_fed(std::int64_t first, std::int64_t last) const
{
    if (first < buffer_first_ || last >= fed_end())
        throw ModelError("pad samples " + std::to_string(first) + " to " + std::to_string(last) +
                         " were not fed (have " + std::to_string(buffer_first_) + " to " +
                         std::to_string(fed_end() - 1) + ")");
}

// u_i = sum_k fe_fir[k] x[i - k]
double Core::fir_at(std::int64_t i) const
{
    const std::int64_t n = static_cast<std::int64_t>(fir_reversed_.size());
    const std::int64_t from = i - n + 1;
    require_fed(from, i);
    const std::size_t at = static_cast<std::size_t>(from - buffer_first_);
    if (options_.record && !std::isnan(fir_cache_[at + static_cast<std::size_t>(n) - 1]))
        return fir_cache_[at + static_cast<std::size_t>(n) - 1];

    // Four partial sums keep the adds independent.
    const double* x = buffer_.data() + at;
    const double* h = fir_reversed_.data();
    double s0 = 0.0, s1 = 0.0, s2 = 0.0, s3 = 0.0;
    std::int64_t k = 0;
    for (; k + 4 <= n; k += 4) {
        s0 += h[k] * x[k];
        s1 += h[k + 1] * x[k + 1];
        s2 += h[k + 2] * x[k + 2];
        s3 += h[k + 3] * x[k + 3];
    }
    for (; k < n; ++k)
        s0 += h[k] * x[k];
    const double u = (s0 + s1) + (s2 + s3);
    if (options_.record)
        fir_cache_[at + static_cast<std::size_t>(n) - 1] = u;
    return u;
}

// F from the summer's own DC table, linear between points and flat beyond
double Core::dc_transfer(int phase, double pad_mv) const
{
    const auto& in = params_.dc_in_mv;
    const auto& out = phase ? params_.dc_out_odd_mv : params_.dc_out_mv;
    if (pad_mv <= in.front())
        return out.front();
    if (pad_mv >= in.back())
        return out.back();
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(in.begin(), in.end(), pad_mv) - in.begin()) - 1;
    return out[i] + (out[i + 1] - out[i]) * (pad_mv - in[i]) / (in[i + 1] - in[i]);
}

// u at grid points i and i + 1 in one pass
void Core::fir_pair(std::int64_t i, double& u0, double& u1) const
{
    const std::int64_t n = static_cast<std::int64_t>(fir_reversed_.size());
    require_fed(i - n + 1, i + 1);
    const double* x = buffer_.data() + (i - n + 1 - buffer_first_);
    const double* h = fir_reversed_.data();
    double a0 = 0.0, a1 = 0.0, b0 = 0.0, b1 = 0.0;
    std::int64_t k = 0;
    for (; k + 2 <= n; k += 2) {
        a0 += h[k] * x[k];
        b0 += h[k] * x[k + 1];
        a1 += h[k + 1] * x[k + 1];
        b1 += h[k + 1] * x[k + 2];
    }
    for (; k < n; ++k) {
        a0 += h[k] * x[k];
        b0 += h[k] * x[k + 1];
    }
    u0 = a0 + a1;
    u1 = b0 + b1;
}

double Core::front_end(int phase, double t_ps) const
{
    const double position = t_ps / params_.fe_dt_ps;
    const double below = std::floor(position);
    const std::int64_t i = static_cast<std::int64_t>(below);
    const double f = position - below;
    double u0 = 0.0, u1 = 0.0;
    if (options_.record) {
        u0 = fir_at(i);
        u1 = fir_at(i + 1);
    } else {
        fir_pair(i, u0, u1);
    }
    return dc_transfer(phase, 1000.0 * ((1.0 - f) * u0 + f * u1) / gain_);
}

double Core::tap_weight(int tap, int code) const
{
    return tap == 1 ? params_.tap1_mv_per_code * code + params_.tap1_zero_mv
                    : params_.tap2_mv_per_code * code + params_.tap2_zero_mv;
}

double Core::summer_signal(int phase, double t_ps) const
{
    if (!options_.record)
        throw ModelError("summer_signal needs a recorded run");
    const auto own = static_cast<std::size_t>(phase);
    return front_end(phase, t_ps) + params_.path_offset_data_mv[own] + tap1_[own].value(t_ps) + tap2_[own].value(t_ps);
}

// y(t) + sum_n s_n K(t - t_n) over the own data slicer's decisions n, K
// linear between its points and zero outside them
double Core::summer_output(int phase, double t_ps) const
{
    const auto own = static_cast<std::size_t>(phase);
    const auto& table = own ? params_.kick_odd_mv : params_.kick_even_mv;
    const double from = params_.kick_from_ps;
    const double to = from + static_cast<double>(table.size() - 1) * params_.kick_dt_ps;
    const auto& made = decisions_[own];
    auto n = std::lower_bound(made.begin(), made.end(), t_ps - to,
                              [](const Decision& d, double time) { return d.time < time; });
    double kick = 0.0;
    for (; n != made.end() && n->time <= t_ps - from; ++n) {
        const double position = (t_ps - n->time - from) / params_.kick_dt_ps;
        const auto i = std::min(static_cast<std::size_t>(position), table.size() - 2);
        const double f = position - static_cast<double>(i);
        kick += n->sign * ((1.0 - f) * table[i] + f * table[i + 1]);
    }
    return summer_signal(phase, t_ps) + kick;
}

Word Core::step(const Controls& controls)
{
    const std::int64_t first_bit = next_bit();
    ++next_word_;
    if (controls.pd) {
        powered_down_ = true;
        return held_;
    }
    if (powered_down_) {
        powered_down_ = false;
        pd_fall_ps_ = bit_time_ps(first_bit);
    }

    const Codes& codes = controls.codes;
    const double cold_ps = options_.settled ? -std::numeric_limits<double>::infinity() : params_.cold_settle_us * 1e6;
    const double bias_ps = pd_fall_ps_ + params_.bias_settle_ns * 1e3;
    const double w1 = tap_weight(1, codes.h1);
    const double w2 = tap_weight(2, codes.h2);
    const double threshold = params_.thr_at(codes.dlev);

    Word word;
    for (int b = 0; b < 8; ++b) {
        const std::int64_t n = first_bit + b;
        const int phase = static_cast<int>(n & 1);
        const std::size_t own = static_cast<std::size_t>(phase);
        const std::size_t other = static_cast<std::size_t>(1 - phase);

        double t = bit_time_ps(n);
        if (options_.jitter && params_.rj_ps_rms > 0.0)
            t += std::clamp(params_.rj_ps_rms * jitter_.next(), -jitter_limit_ps_, jitter_limit_ps_);
        const double noise = options_.noise ? params_.noise_mv_rms * noise_.next() : 0.0;

        // summer output, with the pads cut off by cal
        double y = noise;
        if (t >= cold_ps && t >= bias_ps) {
            const double signal =
                controls.cal ? params_.path_offset_cal_mv[own] : front_end(phase, t) + params_.path_offset_data_mv[own];
            y += signal + tap1_[own].value(t) + tap2_[own].value(t);
        }

        // slicers
        const Slicer data = phase ? data_odd : data_even;
        const Slicer error = phase ? error_odd : error_even;
        const double data_input = y - params_.slicer_offset_mv[data] - params_.trim_at(codes.trim[data]);
        const double error_input =
            y - params_.slicer_offset_mv[error] - params_.trim_at(codes.trim[error]) - threshold;
        const bool d = data_input > 0.0;
        const bool e = error_input > 0.0;
        word.q |= static_cast<std::uint8_t>((d ? 1u : 0u) << b);
        word.e |= static_cast<std::uint8_t>((e ? 1u : 0u) << b);

        // h1 of the other summer, h2 of its own
        const double decided = t + params_.decision_ps;
        const double sign = d ? 1.0 : -1.0;
        if (options_.record)
            decisions_[own].push_back({t, sign});
        tap1_[other].schedule(decided, sign * w1);
        tap2_[own].schedule(decided, sign * w2);
    }
    held_ = word;
    return word;
}

}  // namespace lrx
