// =============================================================================
// stat_eye.hpp    statistical eye of a summer from its pulse response
// =============================================================================
#pragma once

#include "core.hpp"
#include "params.hpp"

#include <cstdint>
#include <vector>

namespace lrx {

// A pulse response whose first or last UI still holds more than this
// fraction of its peak is taken as cut short.
constexpr double stat_tail_fraction = 1e-3;

// probability of the datasheet's eye
constexpr double stat_probability = 1e-12;

// -----------------------------------------------------------------------------
// Densities
// -----------------------------------------------------------------------------
// Probability mass on a uniform grid, bin i at first_mv + i bin_mv
struct Density {
    double first_mv = 0.0;
    double bin_mv = 0.0;
    std::vector<double> mass;

    double value(std::size_t i) const { return first_mv + static_cast<double>(i) * bin_mv; }
    double total() const;
    double lowest() const;   // lowest bin that holds mass
    double highest() const;
};

// sum_k b_k c_k over independent, equally likely b_k = +-1. Each step splits
// a value between its two nearest bins, so the mean is kept exactly.
Density isi_density(const std::vector<double>& cursors, double bin_mv);

// Value x below which the density, widened by Gaussian noise of sigma_mv,
// holds probability p (lower_edge), or above which it does (upper_edge).
double lower_edge(const Density& density, double sigma_mv, double p);
double upper_edge(const Density& density, double sigma_mv, double p);

// -----------------------------------------------------------------------------
// Summer
// -----------------------------------------------------------------------------
// A summer's decision value for bit n sampled t after its start:
//   y = F(sum_k b[n-k] g(t + k ui)) + offset + tap1 b1' + tap2 b2'
// where g is the response to one +1 bit ahead of the front end's DC transfer
// F, and b1', b2' are the DFE's decisions as the taps have settled to them.
struct SummerResponse {
    double ui_ps = 0.0;
    double dt_ps = 0.0;
    double first_ps = 0.0;          // time of sample 0 from the bit start
    std::vector<double> mv;         // g, linear in the bits
    std::vector<double> in_mv;      // F, a rising table flat beyond its ends,
    std::vector<double> out_mv;     // or the identity when both are empty
    double offset_mv = 0.0;
    double tap1_mv = 0.0;           // added as b[n-1] tap1_mv once settled
    double tap2_mv = 0.0;
    double tap_tau_ps = 0.0;
    double decision_ps = 0.0;       // sampling instant to the tap's switch
};

// g at the instants t + k ui, k = 0 the main cursor, from first_cursor up
double transfer(const SummerResponse& summer, double v);

struct Cursors {
    int first_cursor = 0;
    std::vector<double> mv;

    double at(int k) const;
};

Cursors cursors_at(const SummerResponse& summer, double t_ps);

// largest |g| in the first and the last UI over the peak; throws above
// stat_tail_fraction
double tail_fraction(const SummerResponse& summer);

struct LevelDensities {
    Density ones;
    Density zeros;
};

// decision values of ones and of zeros at one instant, noise left out, on a
// grid that holds [low_mv, high_mv]
LevelDensities levels_at(const SummerResponse& summer, double t_ps, double bin_mv, double low_mv, double high_mv);

// noise and jitter off, every bit at its worst
double worst_case_height(const SummerResponse& summer, double t_ps);

// -----------------------------------------------------------------------------
// Eye
// -----------------------------------------------------------------------------
struct StatSettings {
    double noise_mv = 0.0;
    double rj_ps = 0.0;
    double dj_ps_pp = 0.0;  // dual Dirac, +-dj/2 equally likely
    double probability = stat_probability;
    double scan_ps = 0.0;   // best instant searched within +- scan_ps
    double scan_step_ps = 0.5;
    double jitter_step_ps = 0.25;
    double bin_mv = 0.05;
};

struct StatEye {
    double height_mv = 0.0;         // at the best instant
    double best_ps = 0.0;           // from the bit start
    double centre_height_mv = 0.0;  // at the given instant
    double worst_case_mv = 0.0;     // at the given instant, noise and jitter off
    int cursors = 0;                // at the given instant, main cursor included
    double tail_fraction = 0.0;
    std::vector<double> scan_ps;    // every instant of the scan, with its height
    std::vector<double> scan_height_mv;
};

// Opening between the ones' lower edge and the zeros' upper edge at the
// settings' probability, jitter mixed in time and noise added in voltage.
StatEye statistical_eye(const SummerResponse& summer, const StatSettings& settings, double centre_ps);

// -----------------------------------------------------------------------------
// Model
// -----------------------------------------------------------------------------
// The model's summer of one phase (0 even, 1 odd) at the given codes.
SummerResponse summer_response(const Params& params, const Pulse& pulse, const Codes& codes, int phase);

struct ModelStatEye {
    StatEye even;
    StatEye odd;
    double height_mv = 0.0;  // the lower of the two
    double ui_ps = 0.0;
};

ModelStatEye model_stat_eye(const Params& params, const Pulse& pulse, const Codes& codes, double phase_ps,
                            const StatSettings& settings);

// -----------------------------------------------------------------------------
// Long run
// -----------------------------------------------------------------------------
// Random bits through the model's core at fixed codes and instant. Each
// sample takes Gaussian noise, Gaussian rj and a dj of +-dj/2 drawn
// equally likely, as the statistical eye assumes.
struct LongRun {
    std::int64_t bits = 0;
    double probability = 0.0;
    double height_even_mv = 0.0;  // lowest one less highest zero, p cut off each
    double height_odd_mv = 0.0;
    double height_mv = 0.0;
    std::int64_t tail_samples = 0;  // samples beyond each edge, smallest class
};

LongRun long_run(const Params& params, const Pulse& pulse, const Codes& codes, double phase_ps,
                 const StatSettings& settings, std::int64_t bits, std::uint64_t seed);

}  // namespace lrx
