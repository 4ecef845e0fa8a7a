// =============================================================================
// model_eye.hpp    summer output eyes of the model at fixed codes
// =============================================================================
#pragma once

#include "core.hpp"
#include "eye.hpp"
#include "params.hpp"
#include "pattern.hpp"

#include <vector>

namespace lrx {

constexpr int eye_skip_bits = 24;
constexpr double eye_step_ps = 0.5;

// Q of a Gaussian tail at 1e-12
constexpr double q_1e12 = 7.034;

// stated noise at the summer output, random and deterministic jitter of the
// sampling instant
struct Spread {
    double noise_mv = 0.0;
    double rj_ps = 0.0;
    double dj_ps_pp = 0.0;
};

struct ModelEye {
    Eye even;
    Eye odd;
    EyeFigure worst;
    std::size_t folded = 0;  // bits folded, both phases

    // The noise-free fold with each instant's window widened by Q rj and the
    // height reduced by 2 Q noise, Q at 1e-12, best over the offsets.
    double height_1e12_even = 0.0;
    double height_1e12_odd = 0.0;
    double height_1e12 = 0.0;
};

// Noise and jitter off. Bit i starts at lead + i ui and is sampled phase_ps
// later. Each summer is folded on its own phase's bits.
// Feeds the core the pattern's pad waveform for the given words and steps it
// with fixed codes.
void run_words(Core& core, const Params& params, const PadPattern& pattern, const Codes& codes,
               std::int64_t words);

ModelEye measure_model_eye(const Params& params, const Pulse& pulse, const std::vector<int>& bits, double lead_ps,
                           const Codes& codes, double phase_ps, const Spread& spread = {});

// delay from the bit start to the peak of the summer's small-signal pulse
// response (the middle of its top 1 %)
double summer_peak_ps(const Params& params, const Pulse& pulse);

}  // namespace lrx
