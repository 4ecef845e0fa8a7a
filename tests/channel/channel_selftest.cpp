// =============================================================================
// channel_selftest.cpp    known answers for the pulse response code
// =============================================================================
#include "pulse_response.hpp"

#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <string>

namespace fs = std::filesystem;
using namespace channel;

namespace {

constexpr double pi = 3.14159265358979323846;

int passed = 0, failed = 0;

void check(const std::string& name, const std::function<bool()>& body) {
    bool pass = false;
    std::string detail;
    try {
        pass = body();
    } catch (const std::exception& error) {
        detail = error.what();
    }
    (pass ? passed : failed)++;
    std::cout << (pass ? "PASS  " : "FAIL  ") << name;
    if (!detail.empty()) std::cout << "  (" << detail << ")";
    std::cout << "\n";
}

// True when reading throws InputError, which is what a bad input must do.
bool rejects(const std::function<void()>& read) {
    try {
        read();
    } catch (const InputError&) {
        return true;
    }
    return false;
}

// Matched line of pure delay, on the grid the check uses.
Sparameters delay_line(double delay) {
    Sparameters s;
    s.step = 48.828125e6;
    for (std::size_t k = 1; k <= 1024; ++k) {
        const double omega = 2.0 * pi * s.step * static_cast<double>(k);
        const Complex through = std::exp(Complex(0.0, -omega * delay));
        s.s11.emplace_back(0.0, 0.0);
        s.s22.emplace_back(0.0, 0.0);
        s.s21.push_back(through);
        s.s12.push_back(through);
    }
    return s;
}

Cursors sample_cursors() {
    Cursors c;
    c.peak = 0.100;
    c.peak_time = 1.1e-9;
    c.values = {0.010, 0.100, 0.040, 0.015, 0.005};
    return c;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3 || std::string(argv[1]) != "--cases") {
        std::cerr << "usage: channel_selftest --cases DIR\n";
        return 2;
    }
    const fs::path cases = argv[2];

    // -------------------------------------------------------------------------
    // FFT
    // -------------------------------------------------------------------------
    check("fft puts a cosine on its own bins", [] {
        const std::size_t n = 64;
        std::vector<Complex> data(n);
        for (std::size_t i = 0; i < n; ++i) data[i] = std::cos(2.0 * pi * 5.0 * i / n);
        fft(data, false);
        for (std::size_t k = 0; k < n; ++k) {
            const double expected = (k == 5 || k == n - 5) ? n / 2.0 : 0.0;
            if (std::abs(std::abs(data[k]) - expected) > 1e-9) return false;
        }
        return true;
    });

    check("inverse fft restores the signal times n", [] {
        const std::size_t n = 128;
        std::vector<Complex> data(n), original(n);
        for (std::size_t i = 0; i < n; ++i) original[i] = data[i] = Complex(std::sin(0.3 * i), 0.1 * i);
        fft(data, false);
        fft(data, true);
        for (std::size_t i = 0; i < n; ++i) {
            if (std::abs(data[i] / static_cast<double>(n) - original[i]) > 1e-9) return false;
        }
        return true;
    });

    // -------------------------------------------------------------------------
    // Prediction
    // -------------------------------------------------------------------------
    // Through a matched delay line with no pad capacitance the pads see half
    // the source trapezoid, delayed.
    check("delay line returns the half-height trapezoid in place", [] {
        const double delay = 500e-12;
        Network network;
        network.source_shunt_f = 0.0;
        const Pulse pulse;
        const Waveform wave = predict(delay_line(delay), network, pulse, 32768);
        const double top = pulse.amplitude / 2.0;
        const double middle = pulse.centre + delay;
        const double tolerance = 0.01 * top;
        return std::abs(sample(wave, middle) - top) < tolerance &&
               std::abs(sample(wave, middle - pulse.width / 2.0) - top / 2.0) < tolerance &&
               std::abs(sample(wave, middle + pulse.width / 2.0) - top / 2.0) < tolerance &&
               std::abs(sample(wave, middle - 80e-12)) < tolerance &&
               std::abs(sample(wave, middle + 80e-12)) < tolerance;
    });

    check("pad capacitance gives the single-pole answer", [] {
        Sparameters through;
        through.step = 10e9;
        through.s11 = {Complex(0.0, 0.0)};
        through.s22 = {Complex(0.0, 0.0)};
        through.s21 = {Complex(1.0, 0.0)};
        through.s12 = {Complex(1.0, 0.0)};
        const Network network;
        const Complex h = transfer(through, network)[0];
        const double omega = 2.0 * pi * 10e9;
        const Complex expected = 1.0 / Complex(2.0, omega * 100.0 * 75e-15);
        return std::abs(h - expected) < 1e-12;
    });

    // -------------------------------------------------------------------------
    // Comparison
    // -------------------------------------------------------------------------
    const Tolerance tolerance;
    check("equal cursors pass", [&] { return compare(sample_cursors(), sample_cursors(), tolerance).pass; });

    check("peak 5 % high fails, in both orders", [&] {
        Cursors high = sample_cursors();
        high.peak *= 1.05;
        high.values[1] *= 1.05;
        return !compare(sample_cursors(), high, tolerance).pass && !compare(high, sample_cursors(), tolerance).pass;
    });

    check("one post-cursor off by 3 % of the peak fails, in both orders", [&] {
        Cursors off = sample_cursors();
        off.values[3] += 0.003;
        return !compare(sample_cursors(), off, tolerance).pass && !compare(off, sample_cursors(), tolerance).pass;
    });

    check("peak 3 ps late fails, in both orders", [&] {
        Cursors late = sample_cursors();
        late.peak_time += 3e-12;
        return !compare(sample_cursors(), late, tolerance).pass && !compare(late, sample_cursors(), tolerance).pass;
    });

    check("inverted cursors fail", [&] {
        Cursors inverted = sample_cursors();
        inverted.peak = -inverted.peak;
        for (double& value : inverted.values) value = -value;
        return !compare(sample_cursors(), inverted, tolerance).pass;
    });

    check("cursors of a known pulse", [] {
        Waveform wave;
        for (int i = 0; i <= 400; ++i) {
            const double t = i * 1e-12;
            wave.time.push_back(t);
            wave.value.push_back(std::exp(-std::pow((t - 200e-12) / 60e-12, 2)));
        }
        const Cursors c = cursors(wave, 0.0, 400e-12, 80e-12);
        const double side = std::exp(-std::pow(80.0 / 60.0, 2));
        return std::abs(c.peak - 1.0) < 1e-6 && std::abs(c.peak_time - 200e-12) < 0.1e-12 &&
               std::abs(c.values[0] - side) < 1e-3 && std::abs(c.values[2] - side) < 1e-3;
    });

    // -------------------------------------------------------------------------
    // Inputs
    // -------------------------------------------------------------------------
    check("valid transient is read", [&] {
        const Waveform wave = read_transient((cases / "valid_pulse.txt").string(), 4e-9);
        return wave.time.size() == 5 && std::abs(wave.value[2] - 0.05) < 1e-12;
    });

    check("missing file is rejected",
          [&] { return rejects([&] { read_transient((cases / "no_such_file.txt").string(), 4e-9); }); });

    check("transient short of its stop time is rejected",
          [&] { return rejects([&] { read_transient((cases / "truncated_pulse.txt").string(), 4e-9); }); });

    check("transient with time running back is rejected",
          [&] { return rejects([&] { read_transient((cases / "backward_pulse.txt").string(), 4e-9); }); });

    check("garbled number in a sweep is rejected",
          [&] { return rejects([&] { read_sparameters((cases / "garbled_sparameters.txt").string(), 3); }); });

    check("sweep with too few points is rejected",
          [&] { return rejects([&] { read_sparameters((cases / "short_sparameters.txt").string(), 1024); }); });

    check("sweep off its linear grid is rejected",
          [&] { return rejects([&] { read_sparameters((cases / "offgrid_sparameters.txt").string(), 3); }); });

    check("row with a missing column is rejected",
          [&] { return rejects([&] { read_loss((cases / "ragged_loss.txt").string()); }); });

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
