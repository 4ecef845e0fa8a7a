// =============================================================================
// fir.hpp    front-end FIR fit, static curve and pulse sums
// =============================================================================
#pragma once

#include "eye.hpp"
#include "wave.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace lrx {

// -----------------------------------------------------------------------------
// FIR fit
// -----------------------------------------------------------------------------
struct FirWindow {
    double step = 0.0;   // s, sample step of input, output and taps
    double from = 0.0;   // output samples kept in [from, to]
    double to = 0.0;
    int taps = 0;
    double ridge = 0.0;   // on each tap, relative to the input's variance
    double smooth = 0.0;  // on each second difference of the taps, the same
};

struct FirFit {
    std::vector<double> taps;  // output volt per input volt, per sample
    double offset = 0.0;       // V
    double gain = 0.0;         // sum of the taps
    double fit_rms = 0.0;      // V
    double output_rms = 0.0;   // V, of the output less its fitted offset
    double tail = 0.0;         // largest |tap| of the last tenth over the largest |tap|
    int peak_index = 0;        // tap of the largest magnitude
    std::size_t samples = 0;
};

// y(t_n) = c + sum_k h_k x(t_n - k step) by least squares over t_n = from +
// n step in [from, to], with penalties on the taps and their curvature.
FirFit fit_fir(const Trace& input, const Trace& output, const FirWindow& window);

// -----------------------------------------------------------------------------
// Front-end parameters
// -----------------------------------------------------------------------------
// The keys fe_dt_ps, fe_fir, dc_in_mv and dc_out_mv of a parameter file;
// other keys are left to their own readers.
struct FrontEnd {
    double step = 0.0;               // s
    std::vector<double> fir;         // V/V per sample
    std::vector<double> dc_in;       // V, increasing
    std::vector<double> dc_out;      // V
};

FrontEnd read_front_end(const std::string& path);

// linear between the points, flat beyond
double static_curve(const FrontEnd& front, double x);

// F(u(t) / G0) + offset with u the FIR applied to the interpolated input
double front_end_output(const FrontEnd& front, const Trace& input, double t, double offset);

struct ModelError {
    double rms = 0.0;          // V
    double worst = 0.0;        // V, signed error at the worst instant
    double worst_time = 0.0;   // s
    double signal_rms = 0.0;   // V, of the transistor output at the instants
    std::size_t samples = 0;
};

// model minus transistor output at the instants given
ModelError compare_front_end(const FrontEnd& front, const Trace& input, const Trace& output,
                             const std::vector<Instant>& instants, double offset);

// -----------------------------------------------------------------------------
// Pulse sums
// -----------------------------------------------------------------------------
// sum_i (2 b_i - 1) p(t - lead - i ui), p zero outside its file
struct PulseSum {
    double rms = 0.0;
    double worst = 0.0;
    double worst_time = 0.0;
    double signal_rms = 0.0;
    std::size_t samples = 0;
};

PulseSum compare_pulse_sum(const Trace& pulse, const std::vector<int>& bits, double lead, double ui,
                           const Trace& wave, double from, double to, double step);

}  // namespace lrx
