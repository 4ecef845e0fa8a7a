// =============================================================================
// params.hpp    model parameter file and pad pulse
// =============================================================================
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace lrx {

// Every failure of the model and its benches is reported through this type.
class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Slicer order of every four-slicer table
enum Slicer { data_even = 0, data_odd = 1, error_even = 2, error_odd = 3 };

constexpr int trim_lowest = -32;
constexpr int trim_highest = 31;
constexpr int tap_lowest = -32;
constexpr int tap_highest = 31;
constexpr int dlev_lowest = 0;
constexpr int dlev_highest = 63;

struct Params {
    std::string corner;
    double ui_ps = 0.0;
    double fe_dt_ps = 0.0;
    std::vector<double> fe_fir;
    std::vector<double> dc_in_mv;
    std::vector<double> dc_out_mv;      // even summer
    std::vector<double> dc_out_odd_mv;  // odd summer, on the same dc_in_mv
    double tap1_mv_per_code = 0.0;
    double tap1_zero_mv = 0.0;
    double tap2_mv_per_code = 0.0;
    double tap2_zero_mv = 0.0;
    double tap_tau_ps = 0.0;
    double noise_mv_rms = 0.0;
    std::array<double, 64> trim_mv{};  // codes -32 .. 31
    std::array<double, 64> thr_mv{};   // codes 0 .. 63
    std::array<double, 4> slicer_offset_mv{};
    std::array<double, 2> path_offset_cal_mv{};   // even, odd summer
    std::array<double, 2> path_offset_data_mv{};
    double decision_ps = 0.0;
    double clock_to_sample_ps = 0.0;
    double bias_settle_ns = 0.0;
    double cold_settle_us = 0.0;
    double rj_ps_rms = 0.0;
    // peak-to-peak, as a dual Dirac in the 1e-12 estimate only
    double dj_ps_pp = 0.0;
    // the data slicer's kickback on its summer after a decision of 1, from
    // kick_from_ps after the sampling instant every kick_dt_ps; a 0 gives
    // its negative
    double kick_from_ps = 0.0;
    double kick_dt_ps = 0.0;
    std::vector<double> kick_even_mv;
    std::vector<double> kick_odd_mv;

    double fir_gain() const;
    double trim_at(int code) const { return trim_mv[static_cast<std::size_t>(code - trim_lowest)]; }
    double thr_at(int code) const { return thr_mv[static_cast<std::size_t>(code)]; }
};

Params read_params(const std::string& path);

// Polarity register bits measured from the signs of the parameters
struct Polarity {
    bool h1 = false;
    bool h2 = false;
    bool dlev = false;
    bool trim = false;

    int register_value() const { return (h1 ? 1 : 0) | (h2 ? 2 : 0) | (dlev ? 4 : 0) | (trim ? 8 : 0); }
};

Polarity polarity_of(const Params& params);

// Pad differential for one transmitted +1 bit, volts on the fe_dt grid
struct Pulse {
    long first_index = 0;  // time of the first sample in steps of fe_dt
    std::vector<double> volts;
};

// The file must lie on the parameter file's grid and decay at both ends.
Pulse read_pulse(const std::string& path, const Params& params);

}  // namespace lrx
