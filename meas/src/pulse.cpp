// =============================================================================
// pulse.cpp    least-squares cursor fit of a PRBS response
// =============================================================================
#include "pulse.hpp"

#include "text.hpp"

#include <cmath>
#include <limits>

namespace lrx {

std::vector<double> cholesky_solve(std::vector<double> a, std::vector<double> b)
{
    const std::size_t n = b.size();
    if (a.size() != n * n)
        throw MeasError("cholesky_solve: matrix and vector sizes differ");

    // A = L L^T, L stored in the lower triangle of a
    for (std::size_t j = 0; j < n; ++j) {
        double diagonal = a[j * n + j];
        for (std::size_t k = 0; k < j; ++k)
            diagonal -= a[j * n + k] * a[j * n + k];
        if (!(diagonal > 1e-12 * std::fabs(a[j * n + j])) || !(diagonal > 0.0))
            throw MeasError("least squares: normal matrix is singular (the bits do not excite every tap)");
        const double pivot = std::sqrt(diagonal);
        a[j * n + j] = pivot;
        for (std::size_t i = j + 1; i < n; ++i) {
            double sum = a[i * n + j];
            for (std::size_t k = 0; k < j; ++k)
                sum -= a[i * n + k] * a[j * n + k];
            a[i * n + j] = sum / pivot;
        }
    }

    // forward then back substitution
    for (std::size_t i = 0; i < n; ++i) {
        for (std::size_t k = 0; k < i; ++k)
            b[i] -= a[i * n + k] * b[k];
        b[i] /= a[i * n + i];
    }
    for (std::size_t i = n; i-- > 0;) {
        for (std::size_t k = i + 1; k < n; ++k)
            b[i] -= a[k * n + i] * b[k];
        b[i] /= a[i * n + i];
    }
    return b;
}

PulseFit fit_pulse(const Trace& signal, const std::vector<int>& bits, const PulseWindow& window)
{
    const int taps = window.taps;
    if (taps < 4)
        throw MeasError("pulse: need at least 4 taps (a precursor, the main cursor and two DFE taps)");
    if (!(window.ui > 0.0) || !(window.step > 0.0) || window.step > window.ui)
        throw MeasError("pulse: need 0 < step <= ui");
    signal.require_span(window.from, window.to, "pulse");

    const std::size_t unknowns = static_cast<std::size_t>(taps) + 1;
    const int phases = static_cast<int>(std::ceil(window.ui / window.step - 1e-9));

    PulseFit best;
    best.margin = -std::numeric_limits<double>::infinity();
    bool found = false;
    int misplaced_main = -1;

    for (int p = 0; p < phases; ++p) {
        const double tau = p * window.step;

        // normal equations
        std::vector<double> normal(unknowns * unknowns, 0.0), rhs(unknowns, 0.0), row(unknowns);
        std::vector<std::pair<std::size_t, double>> rows;
        for (std::size_t k = static_cast<std::size_t>(taps); k < bits.size(); ++k) {
            const double t = window.lead + static_cast<double>(k) * window.ui + tau;
            if (t < window.from || t > window.to)
                continue;
            const double y = signal.at(t);
            row[0] = 1.0;
            for (int j = 0; j < taps; ++j)
                row[j + 1] = 2.0 * bits[k - j] - 1.0;
            for (std::size_t r = 0; r < unknowns; ++r) {
                rhs[r] += row[r] * y;
                for (std::size_t c = 0; c < unknowns; ++c)
                    normal[r * unknowns + c] += row[r] * row[c];
            }
            rows.emplace_back(k, y);
        }
        if (rows.size() < 4 * static_cast<std::size_t>(taps))
            throw MeasError("pulse: " + std::to_string(rows.size()) + " bits fall in the window, fewer than 4 x " +
                            std::to_string(taps) + " taps");
        const auto solution = cholesky_solve(normal, rhs);

        PulseFit fit;
        fit.tau = tau;
        fit.offset = solution[0];
        fit.cursor.assign(solution.begin() + 1, solution.end());
        fit.samples = rows.size();

        double square_sum = 0.0;
        for (const auto& [k, y] : rows) {
            double model = fit.offset;
            for (int j = 0; j < taps; ++j)
                model += fit.cursor[j] * (2.0 * bits[k - j] - 1.0);
            square_sum += (y - model) * (y - model);
        }
        fit.fit_rms = std::sqrt(square_sum / static_cast<double>(rows.size()));

        // main cursor and margin after a two-tap DFE
        int main = 0;
        for (int j = 1; j < taps; ++j)
            if (fit.cursor[j] > fit.cursor[main])
                main = j;
        fit.main_index = main;
        if (main < 1 || main + 3 > taps - 1) {
            misplaced_main = main;
            continue;
        }
        fit.margin = fit.cursor[main] - std::fabs(fit.cursor[main - 1]);
        for (int j = main + 3; j < taps; ++j)
            fit.margin -= std::fabs(fit.cursor[j]);

        if (!found || fit.margin > best.margin) {
            best = fit;
            found = true;
        }
    }

    // A main cursor at an end of the taps leaves its precursor or its
    // residual taps outside the fit, so that phase cannot be judged.
    if (!found)
        throw MeasError("pulse: the main cursor falls at index " + std::to_string(misplaced_main) +
                        ", outside 1 .. taps - 4, at every phase (move --lead or raise --taps)");
    return best;
}

}  // namespace lrx
