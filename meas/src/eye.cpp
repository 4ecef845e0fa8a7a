// =============================================================================
// eye.cpp    eye folded on one phase's own sampling instants
// =============================================================================
#include "eye.hpp"

#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace lrx {

std::vector<Instant> read_instants(const std::string& path)
{
    std::vector<Instant> instants;
    for_each_record(path, "sampling instants", [&](const Record& record) {
        double t = 0.0;
        if (record.tokens.size() != 2 || !parse_number(record.tokens[0], t) ||
            (record.tokens[1] != "0" && record.tokens[1] != "1"))
            throw MeasError(record.where + ": expected 'time bit', got '" + record.line + "'");
        instants.push_back({t, record.tokens[1] == "1" ? 1 : 0});
    });
    return instants;
}

// -----------------------------------------------------------------------------
// Eye
// -----------------------------------------------------------------------------
namespace {

void require_grid(double ui, double step)
{
    if (!(ui > 0.0) || !(step > 0.0) || step > ui)
        throw MeasError("eye: need 0 < step <= ui");
}

}  // namespace

void require_windows(const Trace& signal, const std::vector<Instant>& instants, double ui, const std::string& what)
{
    for (const auto& instant : instants)
        if (!signal.covers(instant.time - ui) || !signal.covers(instant.time + ui))
            signal.require_span(instant.time - ui, instant.time + ui, what);
}

Eye measure_eye(const Trace& signal, const std::vector<Instant>& instants, double ui, double step)
{
    require_grid(ui, step);
    require_windows(signal, instants, ui, "eye");
    return fold_eye([&](double t) { return signal.at(t); }, instants, ui, step);
}

Eye fold_eye(const std::function<double(double)>& signal, const std::vector<Instant>& instants, double ui,
             double step)
{
    require_grid(ui, step);

    Eye eye;
    for (const auto& instant : instants)
        (instant.bit ? eye.ones : eye.zeros)++;
    if (eye.ones < eye_minimum_per_level || eye.zeros < eye_minimum_per_level)
        throw MeasError("eye: " + std::to_string(eye.ones) + " ones and " + std::to_string(eye.zeros) +
                        " zeros, fewer than " + std::to_string(eye_minimum_per_level) + " of each");

    // height on the offset grid
    const int half = static_cast<int>(std::floor(ui / step + 1e-9));
    std::vector<double> offset, height;
    for (int i = -half; i <= half; ++i) {
        const double tau = i * step;
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        for (const auto& instant : instants) {
            const double v = signal(instant.time + tau);
            if (instant.bit)
                lowest_one = std::min(lowest_one, v);
            else
                highest_zero = std::max(highest_zero, v);
        }
        offset.push_back(tau);
        height.push_back(lowest_one - highest_zero);
    }
    const std::size_t zero = static_cast<std::size_t>(half);
    eye.height_at_zero = height[zero];

    // Ties go to the offset nearest the instants.
    std::size_t best = zero;
    for (std::size_t i = 0; i < height.size(); ++i) {
        const bool higher = height[i] > height[best];
        const bool nearer = height[i] == height[best] && std::fabs(offset[i]) < std::fabs(offset[best]);
        if (higher || nearer)
            best = i;
    }
    eye.height = height[best];
    eye.centre = offset[best];
    if (eye.height <= 0.0)
        return eye;

    // open run around the best offset, its ends interpolated to height zero
    std::size_t left = best, right = best;
    while (left > 0 && height[left - 1] > 0.0)
        --left;
    while (right + 1 < height.size() && height[right + 1] > 0.0)
        ++right;
    if (left == 0 || right + 1 == height.size())
        throw MeasError("eye: still open at an end of the +-1 UI window, so its width cannot be bounded "
                        "(are the instants one phase's own bits, 2 UI apart?)");
    auto crossing = [&](std::size_t closed, std::size_t open) {
        return offset[closed] + (offset[open] - offset[closed]) * (0.0 - height[closed]) / (height[open] - height[closed]);
    };
    const double opening = crossing(left - 1, left);
    const double closing = crossing(right + 1, right);
    eye.width_ui = (closing - opening) / ui;
    eye.centre = 0.5 * (opening + closing);
    return eye;
}

// -----------------------------------------------------------------------------
// Worst of several eyes
// -----------------------------------------------------------------------------
EyeFigure worst(const EyeFigure& a, const EyeFigure& b)
{
    for (const auto& eye : {a, b})
        if (std::isnan(eye.height) || std::isnan(eye.width_ui))
            throw MeasError("worst: an eye's height or width is not a number");
    return {std::min(a.height, b.height), std::min(a.width_ui, b.width_ui)};
}

EyeFigure worst(const std::vector<EyeFigure>& eyes)
{
    if (eyes.empty())
        throw MeasError("worst: no eyes given");
    EyeFigure result = eyes.front();
    for (const auto& eye : eyes)
        result = worst(result, eye);
    return result;
}

}  // namespace lrx
