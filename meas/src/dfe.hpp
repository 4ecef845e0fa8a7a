// =============================================================================
// dfe.hpp    eye of a half-rate two-tap DFE summer output
// =============================================================================
#pragma once

#include "eye.hpp"
#include "wave.hpp"

#include <vector>

namespace lrx {

struct DfeSetting {
    int phase = 0;            // own bits are those with k % 2 == phase
    double ui = 0.0;          // s
    double step = 0.0;        // s, offset grid of the eye
    double tap1 = 0.0;        // V, h1 cancelled, from the other phase's bits
    double tap2 = 0.0;        // V, h2 cancelled, from the own phase's bits
    double feedback = 0.0;    // s, sampling instant to tap switch
    int iterations = 6;
};

struct DfeEye {
    Eye eye;                  // at the final shift, centre relative to it
    double shift = 0.0;       // s, added to every sampling instant
    int iterations = 0;       // shift updates made
};

// Every bit in time order, both phases, one per UI. The first two bits only
// feed the taps, so every folded bit has both of its decisions.
DfeEye predict_dfe_eye(const Trace& signal, const std::vector<Instant>& bits, const DfeSetting& setting);

}  // namespace lrx
