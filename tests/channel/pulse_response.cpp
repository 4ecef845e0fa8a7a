// =============================================================================
// pulse_response.cpp    channel pulse response from S-parameters
// =============================================================================
#include "pulse_response.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace channel {

namespace {

constexpr double pi = 3.14159265358979323846;

double sinc(double x) {
    if (std::abs(x) < 1e-12) return 1.0;
    return std::sin(pi * x) / (pi * x);
}

double parse_number(const std::string& token, const std::string& path, std::size_t line) {
    const char* begin = token.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value)) {
        throw InputError(path + ":" + std::to_string(line) + ": not a number: '" + token + "'");
    }
    return value;
}

std::string format(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

// -----------------------------------------------------------------------------
// Reading
// -----------------------------------------------------------------------------
Table read_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw InputError(path + ": cannot open");

    Table table;
    std::string line;
    if (!std::getline(file, line)) throw InputError(path + ": empty");
    std::istringstream header(line);
    for (std::string name; header >> name;) table.names.push_back(name);
    if (table.names.size() < 2) throw InputError(path + ": header holds fewer than two names");

    std::size_t number = 1;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<double> row;
        for (std::string token; fields >> token;) row.push_back(parse_number(token, path, number));
        if (row.empty()) continue;
        if (row.size() != table.names.size()) {
            throw InputError(path + ":" + std::to_string(number) + ": " + std::to_string(row.size()) +
                             " columns, header has " + std::to_string(table.names.size()));
        }
        table.rows.push_back(std::move(row));
    }
    if (table.rows.empty()) throw InputError(path + ": no data rows");
    return table;
}

Waveform read_transient(const std::string& path, double stop_time) {
    const Table table = read_table(path);
    if (table.names.size() != 2) throw InputError(path + ": expected time and one vector");

    Waveform wave;
    for (const auto& row : table.rows) {
        if (!wave.time.empty() && row[0] <= wave.time.back()) {
            throw InputError(path + ": time does not increase at " + format(row[0]));
        }
        wave.time.push_back(row[0]);
        wave.value.push_back(row[1]);
    }
    if (wave.time.back() < stop_time * (1.0 - 1e-9)) {
        throw InputError(path + ": transient ends at " + format(wave.time.back()) + " s, short of " +
                         format(stop_time) + " s");
    }
    return wave;
}

Sparameters read_sparameters(const std::string& path, std::size_t points) {
    const Table table = read_table(path);
    if (table.names.size() != 9) throw InputError(path + ": expected frequency and four complex vectors");
    if (table.rows.size() != points) {
        throw InputError(path + ": " + std::to_string(table.rows.size()) + " points, expected " +
                         std::to_string(points));
    }

    Sparameters s;
    s.step = table.rows.front()[0];
    if (!(s.step > 0.0)) throw InputError(path + ": first frequency is not positive");
    for (std::size_t k = 0; k < points; ++k) {
        const auto& row = table.rows[k];
        const double expected = s.step * static_cast<double>(k + 1);
        if (std::abs(row[0] - expected) > 1e-3 * s.step) {
            throw InputError(path + ": frequency " + format(row[0]) + " off the grid " + format(expected));
        }
        s.s11.emplace_back(row[1], row[2]);
        s.s21.emplace_back(row[3], row[4]);
        s.s12.emplace_back(row[5], row[6]);
        s.s22.emplace_back(row[7], row[8]);
    }
    return s;
}

LossCurve read_loss(const std::string& path) {
    const Table table = read_table(path);
    if (table.names.size() != 3) throw InputError(path + ": expected frequency and one complex vector");
    if (table.rows.size() < 10) throw InputError(path + ": fewer than 10 points");

    LossCurve curve;
    for (const auto& row : table.rows) {
        if (!curve.frequency.empty() && row[0] <= curve.frequency.back()) {
            throw InputError(path + ": frequency does not increase at " + format(row[0]));
        }
        const double magnitude = std::abs(Complex(row[1], row[2]));
        if (!(magnitude > 0.0)) throw InputError(path + ": zero transmission at " + format(row[0]));
        curve.frequency.push_back(row[0]);
        curve.loss_db.push_back(-20.0 * std::log10(magnitude));
    }
    return curve;
}

// -----------------------------------------------------------------------------
// Spectra
// -----------------------------------------------------------------------------
void fft(std::vector<Complex>& data, bool inverse) {
    const std::size_t n = data.size();
    if (n < 2 || (n & (n - 1)) != 0) throw std::invalid_argument("fft size must be a power of two");

    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }

    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = (inverse ? 2.0 : -2.0) * pi / static_cast<double>(length);
        const Complex turn(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += length) {
            Complex twiddle(1.0, 0.0);
            for (std::size_t k = 0; k < length / 2; ++k) {
                const Complex even = data[start + k];
                const Complex odd = data[start + k + length / 2] * twiddle;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                twiddle *= turn;
            }
        }
    }
}

Complex Pulse::spectrum(double frequency) const {
    const double magnitude = amplitude * width * sinc(frequency * width) * sinc(frequency * edge);
    return magnitude * std::exp(Complex(0.0, -2.0 * pi * frequency * centre));
}

std::vector<Complex> transfer(const Sparameters& s, const Network& network) {
    const double z0 = network.reference_ohm;
    std::vector<Complex> result;
    for (std::size_t k = 0; k < s.s21.size(); ++k) {
        const Complex s11 = s.s11[k], s21 = s.s21[k], s12 = s.s12[k], s22 = s.s22[k];
        if (std::abs(s21) < 1e-300) {
            result.emplace_back(0.0, 0.0);
            continue;
        }

        // channel ABCD
        const Complex a = ((1.0 + s11) * (1.0 - s22) + s12 * s21) / (2.0 * s21);
        const Complex b = z0 * ((1.0 + s11) * (1.0 + s22) - s12 * s21) / (2.0 * s21);
        const Complex c = ((1.0 - s11) * (1.0 - s22) - s12 * s21) / (2.0 * s21 * z0);
        const Complex d = ((1.0 - s11) * (1.0 + s22) + s12 * s21) / (2.0 * s21);

        // pad capacitance in front
        const double omega = 2.0 * pi * s.step * static_cast<double>(k + 1);
        const Complex shunt(0.0, omega * network.source_shunt_f);
        const Complex c_total = shunt * a + c;
        const Complex d_total = shunt * b + d;

        const double zs = network.source_ohm, zl = network.load_ohm;
        result.push_back(1.0 / (a + b / zl + zs * (c_total + d_total / zl)));
    }
    return result;
}

Waveform predict(const Sparameters& s, const Network& network, const Pulse& pulse,
                 std::size_t fft_points) {
    const std::size_t bins = s.s21.size();
    if (fft_points < 2 * (bins + 1)) throw std::invalid_argument("fft too short for the sweep");

    const std::vector<Complex> h = transfer(s, network);
    std::vector<Complex> spectrum(fft_points, Complex(0.0, 0.0));

    // The board capacitors make the true DC gain zero, but their 10 us time
    // constant is far longer than the period 1/step, so over the compared
    // window they act as shorts. The DC bin takes the first bin's magnitude
    // to avoid spreading the pulse's area as an offset over the period.
    spectrum[0] = std::abs(h[0]) * pulse.spectrum(0.0);

    for (std::size_t k = 1; k <= bins; ++k) {
        const Complex value = h[k - 1] * pulse.spectrum(s.step * static_cast<double>(k));
        if (2 * k == fft_points) {
            spectrum[k] = Complex(value.real(), 0.0);
        } else {
            spectrum[k] = value;
            spectrum[fft_points - k] = std::conj(value);
        }
    }
    fft(spectrum, true);

    Waveform wave;
    const double dt = 1.0 / (s.step * static_cast<double>(fft_points));
    for (std::size_t n = 0; n < fft_points; ++n) {
        wave.time.push_back(dt * static_cast<double>(n));
        wave.value.push_back(s.step * spectrum[n].real());
    }
    return wave;
}

double sample(const Waveform& wave, double time) {
    if (wave.time.empty()) throw InputError("empty waveform");
    if (time <= wave.time.front()) return wave.value.front();
    if (time >= wave.time.back()) return wave.value.back();
    const auto upper = std::upper_bound(wave.time.begin(), wave.time.end(), time);
    const std::size_t i = static_cast<std::size_t>(upper - wave.time.begin());
    const double t0 = wave.time[i - 1], t1 = wave.time[i];
    const double v0 = wave.value[i - 1], v1 = wave.value[i];
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
}

// -----------------------------------------------------------------------------
// Cursors and comparison
// -----------------------------------------------------------------------------
Cursors cursors(const Waveform& wave, double start, double stop, double unit_interval,
                double reference) {
    constexpr double resolution = 0.05e-12;
    Cursors result;
    result.peak = -1e300;
    for (double t = start; t <= stop; t += resolution) {
        const double value = sample(wave, t);
        if (value > result.peak) {
            result.peak = value;
            result.peak_time = t;
        }
    }
    const double base = reference < 0.0 ? result.peak_time : reference;
    for (int k = first_cursor; k <= last_cursor; ++k) {
        result.values.push_back(sample(wave, base + k * unit_interval));
    }
    return result;
}

Verdict compare(const Cursors& predicted, const Cursors& simulated, const Tolerance& tolerance) {
    Verdict verdict;
    const double limit = tolerance.value_fraction * std::abs(predicted.peak);
    auto fail = [&](const std::string& what) {
        verdict.pass = false;
        verdict.failures.push_back(what);
    };

    if (std::abs(simulated.peak - predicted.peak) > limit) {
        fail("peak " + format(simulated.peak) + " V against " + format(predicted.peak) + " V");
    }
    if (std::abs(simulated.peak_time - predicted.peak_time) > tolerance.time) {
        fail("peak time " + format(simulated.peak_time) + " s against " + format(predicted.peak_time) + " s");
    }
    if (simulated.values.size() != predicted.values.size()) {
        fail("cursor counts differ");
        return verdict;
    }
    for (std::size_t i = 0; i < predicted.values.size(); ++i) {
        if (std::abs(simulated.values[i] - predicted.values[i]) > limit) {
            fail("cursor " + std::to_string(first_cursor + static_cast<int>(i)) + " " +
                 format(simulated.values[i]) + " V against " + format(predicted.values[i]) + " V");
        }
    }
    return verdict;
}

}  // namespace channel
