// =============================================================================
// eye.hpp    eye folded on one phase's own sampling instants
// =============================================================================
#pragma once

#include "wave.hpp"

#include <functional>
#include <string>
#include <vector>

namespace lrx {

struct Instant {
    double time;
    int bit;
};

// one "time bit" pair per line
std::vector<Instant> read_instants(const std::string& path);

struct Eye {
    double height = 0.0;          // V, negative when closed
    double width_ui = 0.0;        // 0 when closed
    double centre = 0.0;          // s, eye centre relative to the instants
    double height_at_zero = 0.0;  // V, at the instants themselves
    int ones = 0;
    int zeros = 0;
};

constexpr int eye_minimum_per_level = 20;

// height(tau) = min over ones of v(t + tau) - max over zeros of v(t + tau),
// tau on a grid of step over [-ui, +ui]
Eye measure_eye(const Trace& signal, const std::vector<Instant>& instants, double ui, double step);

// The same fold on a signal given as a function of time. The caller makes
// sure that it is defined over every instant's window.
Eye fold_eye(const std::function<double(double)>& signal, const std::vector<Instant>& instants, double ui,
             double step);

// fails unless the trace covers [t - ui, t + ui] around every instant
void require_windows(const Trace& signal, const std::vector<Instant>& instants, double ui, const std::string& what);

// Each figure takes its own worst: the lowest height and the narrowest width,
// which can come from different eyes.
struct EyeFigure {
    double height = 0.0;
    double width_ui = 0.0;
};

EyeFigure worst(const EyeFigure& a, const EyeFigure& b);
EyeFigure worst(const std::vector<EyeFigure>& eyes);

}  // namespace lrx
