// =============================================================================
// dfe.cpp    eye of a half-rate two-tap DFE summer output
// =============================================================================
#include "dfe.hpp"

#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace lrx {

namespace {

std::string picoseconds(double t)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g ps", t * 1e12);
    return text;
}

// One phase's decisions, switching the tap at t_k + shift + feedback.
struct TapStream {
    std::vector<double> time;
    std::vector<int> bit;
    std::vector<double> switching;

    void place(double delay)
    {
        switching.resize(time.size());
        for (std::size_t j = 0; j < time.size(); ++j)
            switching[j] = time[j] + delay;
    }

    // +-1 for the latest decision switched by t, 0 before the first
    double level(double t) const
    {
        const auto after = std::upper_bound(switching.begin(), switching.end(), t);
        if (after == switching.begin())
            return 0.0;
        return 2.0 * bit[static_cast<std::size_t>(after - switching.begin()) - 1] - 1.0;
    }
};

void check_setting(const std::vector<Instant>& bits, const DfeSetting& setting)
{
    if (setting.phase != 0 && setting.phase != 1)
        throw MeasError("dfe-eye: phase must be 0 or 1");
    if (!(setting.ui > 0.0) || !(setting.step > 0.0) || setting.step > setting.ui)
        throw MeasError("dfe-eye: need 0 < step <= ui");
    if (!(setting.feedback >= 0.0))
        throw MeasError("dfe-eye: feedback delay must not be negative");
    if (setting.iterations < 0)
        throw MeasError("dfe-eye: iterations must not be negative");
    if (!std::isfinite(setting.tap1) || !std::isfinite(setting.tap2))
        throw MeasError("dfe-eye: tap heights must be finite");

    // A lost or doubled line would swap the phases of every later bit, so the
    // spacing is held to about one UI.
    for (std::size_t k = 1; k < bits.size(); ++k) {
        const double spacing = bits[k].time - bits[k - 1].time;
        if (!(spacing > 0.5 * setting.ui && spacing < 1.5 * setting.ui))
            throw MeasError("dfe-eye: bits " + std::to_string(k - 1) + " and " + std::to_string(k) + " lie " +
                            picoseconds(spacing) + " apart, not one UI (a line missing or out of order?)");
    }
}

}  // namespace

DfeEye predict_dfe_eye(const Trace& signal, const std::vector<Instant>& bits, const DfeSetting& setting)
{
    check_setting(bits, setting);

    TapStream own, other;
    std::vector<Instant> folded;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        const bool mine = static_cast<int>(k % 2) == setting.phase;
        TapStream& stream = mine ? own : other;
        stream.time.push_back(bits[k].time);
        stream.bit.push_back(bits[k].bit);
        if (mine && k >= 2)
            folded.push_back(bits[k]);
    }

    auto measure = [&](double shift) {
        std::vector<Instant> instants = folded;
        for (auto& instant : instants)
            instant.time += shift;
        own.place(shift + setting.feedback);
        other.place(shift + setting.feedback);
        const auto corrected = [&](double t) {
            return signal.at(t) - setting.tap1 * other.level(t) - setting.tap2 * own.level(t);
        };
        try {
            require_windows(signal, instants, setting.ui, "eye");
            return fold_eye(corrected, instants, setting.ui, setting.step);
        } catch (const MeasError& error) {
            throw MeasError("dfe-eye at shift " + picoseconds(shift) + ": " + error.what());
        }
    };

    // Moving the instants also moves the tap switching, so the centre is
    // found again after each move.
    DfeEye result;
    result.eye = measure(0.0);
    while (result.iterations < setting.iterations && !(std::fabs(result.eye.centre) < setting.step)) {
        result.shift += result.eye.centre;
        result.eye = measure(result.shift);
        ++result.iterations;
    }
    return result;
}

}  // namespace lrx
