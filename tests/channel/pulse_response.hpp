// =============================================================================
// pulse_response.hpp    channel pulse response from S-parameters
// =============================================================================
#pragma once

#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

namespace channel {

using Complex = std::complex<double>;

// Any input that cannot be read or is incomplete raises this.
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// -----------------------------------------------------------------------------
// Tables written by ngspice's wrdata
// -----------------------------------------------------------------------------
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
};

// Reads a wrdata file written with wr_singlescale and wr_vecnames. Every row
// must hold exactly as many numbers as the header has names.
Table read_table(const std::string& path);

// -----------------------------------------------------------------------------
// Waveforms and spectra
// -----------------------------------------------------------------------------
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Differential S-parameters on a linear grid f = k * step, k = 1 .. size.
struct Sparameters {
    double step = 0.0;
    std::vector<Complex> s11, s21, s12, s22;
};

// Loss against frequency from a logarithmic sweep.
struct LossCurve {
    std::vector<double> frequency;
    std::vector<double> loss_db;
};

// Reads a transient; fails unless it reaches stop_time.
Waveform read_transient(const std::string& path, double stop_time);

// Reads the linear sweep; fails unless it holds exactly points rows, evenly
// spaced from step upward.
Sparameters read_sparameters(const std::string& path, std::size_t points);

// Reads the logarithmic sweep of S21.
LossCurve read_loss(const std::string& path);

// In-place radix-2 FFT; inverse when inverse is true (no 1/N scaling).
void fft(std::vector<Complex>& data, bool inverse);

// Trapezoid pulse at the source, width at half height, linear edges.
struct Pulse {
    double amplitude = 0.45;   // differential, V
    double width = 80e-12;     // at half height, s
    double edge = 20e-12;      // 0 to 100 %, s
    double centre = 250e-12;   // s
    Complex spectrum(double frequency) const;
};

// Source and load seen by the channel in differential mode.
struct Network {
    double source_ohm = 100.0;       // series, both sides together
    double source_shunt_f = 75e-15;  // pad capacitance, differential
    double load_ohm = 100.0;
    double reference_ohm = 100.0;    // of the S-parameters
};

// Pad voltage over source voltage at each grid frequency.
std::vector<Complex> transfer(const Sparameters& s, const Network& network);

// Pulse response on a grid of spacing step / oversample over one period
// 1 / step. The DC bin takes the magnitude of the first bin (see source).
Waveform predict(const Sparameters& s, const Network& network, const Pulse& pulse,
                 std::size_t fft_points);

// Linear interpolation, flat outside the samples.
double sample(const Waveform& wave, double time);

// -----------------------------------------------------------------------------
// Cursors and comparison
// -----------------------------------------------------------------------------
struct Cursors {
    double peak = 0.0;       // V
    double peak_time = 0.0;  // s
    std::vector<double> values;  // at peak time + k UI, k = first .. last
};

constexpr int first_cursor = -1;
constexpr int last_cursor = 3;

// Peak of the waveform between start and stop, then the cursors at
// reference + k * unit_interval. A negative reference uses the own peak.
Cursors cursors(const Waveform& wave, double start, double stop, double unit_interval,
                double reference = -1.0);

// On the project's channel the transient and the FFT agree to well under
// 0.1 % of the peak, so 2 % of the peak and 2 ps leave room for ngspice's step
// control while a doubled loss (peak halved) or an inverted pulse still fails.
struct Tolerance {
    double value_fraction = 0.02;  // of the predicted peak
    double time = 2e-12;           // s
};

struct Verdict {
    bool pass = true;
    std::vector<std::string> failures;
};

Verdict compare(const Cursors& predicted, const Cursors& simulated, const Tolerance& tolerance);

}  // namespace channel
