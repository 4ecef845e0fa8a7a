// =============================================================================
// pulse.hpp    least-squares cursor fit of a PRBS response
// =============================================================================
#pragma once

#include "wave.hpp"

#include <cstddef>
#include <vector>

namespace lrx {

struct PulseWindow {
    double lead = 0.0;  // start of bit 0
    double ui = 0.0;
    double from = 0.0;  // sample times t_k kept in [from, to]
    double to = 0.0;
    double step = 0.0;  // phase grid over [0, ui)
    int taps = 0;
};

struct PulseFit {
    double tau = 0.0;             // s, phase of the samples within the bit
    int main_index = 0;
    std::vector<double> cursor;   // V, h_j for j = 0 .. taps - 1
    double offset = 0.0;          // V, the fitted constant
    double margin = 0.0;          // V, after a two-tap DFE
    double fit_rms = 0.0;         // V
    std::size_t samples = 0;      // fit rows at the chosen phase

    double at(int j) const { return j >= 0 && j < static_cast<int>(cursor.size()) ? cursor[j] : 0.0; }
};

// Solves A x = b for a symmetric positive-definite A, row-major n x n.
std::vector<double> cholesky_solve(std::vector<double> a, std::vector<double> b);

// y_k = c + sum_j h_j (2 b_{k-j} - 1) at t_k = lead + k ui + tau, for each
// tau, keeping the phase whose margin h_main - |h_main-1| - sum_{j>=main+3} |h_j|
// is largest.
PulseFit fit_pulse(const Trace& signal, const std::vector<int>& bits, const PulseWindow& window);

}  // namespace lrx
