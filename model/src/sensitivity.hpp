// =============================================================================
// sensitivity.hpp    bathtub and swing sensitivity of the model
// =============================================================================
#pragma once

#include "core.hpp"
#include "params.hpp"

#include <cstdint>
#include <vector>

namespace lrx {

// the lane bench's transmitter, 0.225 V a side open circuit
constexpr double bench_swing_mvppd = 450.0;

// -----------------------------------------------------------------------------
// Bathtub
// -----------------------------------------------------------------------------
struct BathtubPoint {
    double phase_ps = 0.0;
    double height_even_mv = 0.0;
    double height_odd_mv = 0.0;
};

// Width of the stretch around a curve's highest point over which it stays
// above 0, interpolated at both crossings. Zero when the curve never opens.
struct Opening {
    double peak_phase_ps = 0.0;  // middle of the top 1 % around the highest point
    double peak_height_mv = 0.0;
    double width_ps = 0.0;
    double centre_ps = 0.0;
    bool bounded = true;  // closed again before either end of the scan
};

Opening opening_of(const std::vector<double>& phase, const std::vector<double>& height);

struct Bathtub {
    std::vector<BathtubPoint> points;
    Opening even;
    Opening odd;
    Opening worst;          // on the lower of the two curves
    std::int64_t bits = 0;  // sampled at each instant, both phases
};

// Eye height at the summer output against the sampling instant (bit start
// to sampling instant, ps) at fixed codes. Each instant is run afresh, so the
// taps switch at that instant plus decision_ps. The taps follow the model's
// noise-free decisions, as in the eye command, and each sample then takes the
// model's jitter and noise, drawn from the seed.
Bathtub measure_bathtub(const Params& params, const Pulse& pulse, const Codes& codes, int seed, std::int64_t bits,
                        double from_ps, double to_ps, double step_ps);

// -----------------------------------------------------------------------------
// Sensitivity
// -----------------------------------------------------------------------------
// the pad pulse with every sample scaled by fraction
Pulse scaled_pulse(const Pulse& pulse, double fraction);

// differential swing of a long run at the pads, peak to peak, mV
double pad_dc_swing_mvppd(const Pulse& pulse, const Params& params);

// A cold start from power-up at one swing, the phase centred on the eye
// as train does, then a count of PRBS7 bits against the bits sent.
struct SwingTrial {
    double fraction = 0.0;
    bool declared = false;  // data declared after the second cold start
    bool trained = false;   // and error-free at the end of the data check
    Codes codes;
    double phase_ps = 0.0;
    double eye_height_mv = 0.0;  // noise-free summer eye at the trained codes and phase
    std::int64_t bits = 0;       // compared after the data check, whenever data was declared
    std::int64_t errors = 0;

    bool passed(std::int64_t wanted) const { return trained && bits >= wanted && errors == 0; }
};

SwingTrial try_swing(const Params& params, const Pulse& pulse, double fraction, int seed, std::int64_t bits);

struct Sensitivity {
    SwingTrial found;          // smallest passing swing
    SwingTrial below;          // one resolution step below it
    bool below_tried = false;  // false when the step below reaches zero swing
    std::vector<SwingTrial> trials;  // in the order run
};

// Bisection on the fraction of the full swing, between zero and full
// swing, down to resolution. Throws when full swing fails.
Sensitivity find_sensitivity(const Params& params, const Pulse& pulse, int seed, std::int64_t bits,
                             double resolution);

}  // namespace lrx
