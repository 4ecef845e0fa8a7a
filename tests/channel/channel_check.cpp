// =============================================================================
// channel_check.cpp    channel loss and pulse response against ngspice
// =============================================================================
#include "pulse_response.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>

namespace fs = std::filesystem;
using namespace channel;

namespace {

// -----------------------------------------------------------------------------
// Settings
// -----------------------------------------------------------------------------
constexpr double unit_interval  = 80e-12;
constexpr double nyquist        = 6.25e9;
constexpr double loss_target_db = 14.0;
constexpr double loss_window_db = 0.3;
constexpr double monotonic_stop = 12.5e9;

// 1024 bins of 48.828125 MHz put 6.25 GHz on bin 128 and reach 50 GHz, where
// the channel is more than 60 dB down.
constexpr std::size_t sweep_points = 1024;
constexpr double sweep_step       = 48.828125e6;
constexpr std::size_t fft_points  = 32768;

constexpr double pulse_stop = 4e-9;

struct Options {
    fs::path root, work;
    std::string ngspice = "ngspice";
};

struct Tally {
    int passed = 0, failed = 0;
    void record(const std::string& name, bool pass, const std::string& detail = "") {
        (pass ? passed : failed)++;
        std::cout << (pass ? "PASS  " : "FAIL  ") << name;
        if (!detail.empty()) std::cout << "  (" << detail << ")";
        std::cout << "\n";
    }
};

std::string quote(const fs::path& path) { return "\"" + path.string() + "\""; }

// -----------------------------------------------------------------------------
// Decks
// -----------------------------------------------------------------------------
void write_ac_deck(const Options& options, const fs::path& deck) {
    std::ofstream out(deck);
    out << std::setprecision(12);
    out << "channel check, ac\n"
        << ".include " << (options.root / "benches/lrx_channel.sp").string() << "\n\n"
        << "* forward\n"
        << "Vfwd_p  fwd_sp 0 dc 0 ac 0.5\n"
        << "Vfwd_n  fwd_sn 0 dc 0 ac -0.5\n"
        << "Rfwd_sp fwd_sp fwd_ip 50\n"
        << "Rfwd_sn fwd_sn fwd_in 50\n"
        << "Xfwd    fwd_ip fwd_in fwd_op fwd_on lrx_channel\n"
        << "Rfwd_lp fwd_op 0 50\n"
        << "Rfwd_ln fwd_on 0 50\n\n"
        << "* reverse\n"
        << "Vrev_p  rev_sp 0 dc 0 ac 0.5\n"
        << "Vrev_n  rev_sn 0 dc 0 ac -0.5\n"
        << "Rrev_sp rev_sp rev_op 50\n"
        << "Rrev_sn rev_sn rev_on 50\n"
        << "Xrev    rev_ip rev_in rev_op rev_on lrx_channel\n"
        << "Rrev_lp rev_ip 0 50\n"
        << "Rrev_ln rev_in 0 50\n\n"
        << ".control\n"
        << "set wr_singlescale\n"
        << "set wr_vecnames\n"
        << "ac dec 100 10meg 20g\n"
        << "let s21 = 2*(v(fwd_op)-v(fwd_on))\n"
        << "wrdata " << (options.work / "loss.txt").string() << " s21\n"
        << "ac lin " << sweep_points << " " << sweep_step << " " << sweep_step * sweep_points << "\n"
        << "let s11 = 2*(v(fwd_ip)-v(fwd_in))-1\n"
        << "let s21 = 2*(v(fwd_op)-v(fwd_on))\n"
        << "let s12 = 2*(v(rev_ip)-v(rev_in))\n"
        << "let s22 = 2*(v(rev_op)-v(rev_on))-1\n"
        << "wrdata " << (options.work / "sparameters.txt").string() << " s11 s21 s12 s22\n"
        << ".endc\n"
        << ".end\n";
}

void write_pulse_deck(const Options& options, const Pulse& pulse, const fs::path& deck) {
    const double side = pulse.amplitude / 2.0;
    const double rise = pulse.centre - pulse.width / 2.0 - pulse.edge / 2.0;
    const double fall = pulse.centre + pulse.width / 2.0 - pulse.edge / 2.0;
    std::ostringstream points_p, points_n;
    points_p << std::setprecision(12);
    points_n << std::setprecision(12);
    points_p << "0 0 " << rise << " 0 " << rise + pulse.edge << " " << side << " " << fall << " " << side
             << " " << fall + pulse.edge << " 0";
    points_n << "0 0 " << rise << " 0 " << rise + pulse.edge << " " << -side << " " << fall << " " << -side
             << " " << fall + pulse.edge << " 0";

    std::ofstream out(deck);
    out << std::setprecision(12);
    out << "channel check, pulse\n"
        << ".include " << (options.root / "benches/lrx_channel.sp").string() << "\n"
        << ".include " << (options.root / "benches/lrx_tx.sp").string() << "\n\n"
        << "Vsrc_p src_p 0 pwl(" << points_p.str() << ")\n"
        << "Vsrc_n src_n 0 pwl(" << points_n.str() << ")\n"
        << "Xtx    src_p src_n tx_p tx_n lrx_tx\n"
        << "Xch    tx_p tx_n pad_p pad_n lrx_channel\n"
        << "Rterm_p pad_p 0 50\n"
        << "Rterm_n pad_n 0 50\n\n"
        << ".control\n"
        << "set wr_singlescale\n"
        << "set wr_vecnames\n"
        << "tran 0.25p " << pulse_stop << " 0 0.5p\n"
        << "let pad = v(pad_p)-v(pad_n)\n"
        << "wrdata " << (options.work / "pulse.txt").string() << " pad\n"
        << ".endc\n"
        << ".end\n";
}

// A run counts only with status 0, no error in its log and its output file
// written afresh, because a failed run can still exit with 0.
bool run_ngspice(const Options& options, const fs::path& deck, const fs::path& output, std::string& detail) {
    const fs::path log = fs::path(deck).replace_extension(".log");
    std::error_code ignored;
    fs::remove(output, ignored);

    const std::string command = quote(options.ngspice) + " -b " + quote(deck) + " > " + quote(log) + " 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0) {
        detail = "ngspice failed or is missing, see " + log.string();
        return false;
    }

    std::ifstream text(log);
    for (std::string line; std::getline(text, line);) {
        if (line.find("Error") != std::string::npos || line.find("ERROR") != std::string::npos) {
            detail = "ngspice log: " + line;
            return false;
        }
    }
    if (!fs::exists(output)) {
        detail = "no output " + output.string();
        return false;
    }
    return true;
}

std::string millivolts(double volts, int decimals = 1) {
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", decimals, volts * 1e3);
    return text;
}

void print_cursors(const std::string& label, const Cursors& cursors) {
    std::cout << "  " << label << ":";
    for (std::size_t i = 0; i < cursors.values.size(); ++i) {
        std::cout << "  h" << first_cursor + static_cast<int>(i) << " " << millivolts(cursors.values[i]);
    }
    std::cout << " mV\n";
}

}  // namespace

// -----------------------------------------------------------------------------
// Main
// -----------------------------------------------------------------------------
int main(int argc, char** argv) {
    Options options;
    for (int i = 1; i + 1 < argc; i += 2) {
        const std::string key = argv[i];
        if (key == "--root") options.root = argv[i + 1];
        else if (key == "--work") options.work = argv[i + 1];
        else if (key == "--ngspice") options.ngspice = argv[i + 1];
        else {
            std::cerr << "unknown option " << key << "\n";
            return 2;
        }
    }
    if (options.root.empty() || options.work.empty()) {
        std::cerr << "usage: channel_check --root DIR --work DIR [--ngspice PATH]\n";
        return 2;
    }
    options.root = fs::absolute(options.root);
    options.work = fs::absolute(options.work);
    fs::create_directories(options.work);

    Tally tally;
    const Pulse pulse;
    const Network network;
    const Tolerance tolerance;

    // ac sweeps
    Sparameters sparameters;
    LossCurve loss;
    bool ac_ok = false;
    {
        const fs::path deck = options.work / "channel_ac.sp";
        write_ac_deck(options, deck);
        std::error_code ignored;
        fs::remove(options.work / "loss.txt", ignored);
        std::string detail;
        ac_ok = run_ngspice(options, deck, options.work / "sparameters.txt", detail);
        if (ac_ok) {
            try {
                sparameters = read_sparameters((options.work / "sparameters.txt").string(), sweep_points);
                loss = read_loss((options.work / "loss.txt").string());
            } catch (const std::exception& error) {
                ac_ok = false;
                detail = error.what();
            }
        }
        tally.record("ac sweeps ran and were read", ac_ok, detail);
    }

    // loss at Nyquist
    if (ac_ok) {
        const std::size_t bin = static_cast<std::size_t>(std::lround(nyquist / sparameters.step));
        const double loss_db = -20.0 * std::log10(std::abs(sparameters.s21[bin - 1]));
        char detail[96];
        std::snprintf(detail, sizeof detail, "%.3f dB at %.4g GHz", loss_db, sparameters.step * bin / 1e9);
        tally.record("insertion loss 14 +- 0.3 dB at 6.25 GHz",
                     std::abs(loss_db - loss_target_db) <= loss_window_db, detail);
    } else {
        tally.record("insertion loss 14 +- 0.3 dB at 6.25 GHz", false, "no ac data");
    }

    // monotonic loss
    if (ac_ok) {
        bool monotonic = loss.frequency.front() <= 10e6 * (1 + 1e-9) && loss.frequency.back() >= monotonic_stop;
        std::string detail = monotonic ? "" : "sweep does not cover 10 MHz to 12.5 GHz";
        for (std::size_t i = 1; i < loss.frequency.size() && loss.frequency[i] <= monotonic_stop; ++i) {
            if (loss.loss_db[i] <= loss.loss_db[i - 1]) {
                monotonic = false;
                detail = "falls at " + std::to_string(loss.frequency[i] / 1e9) + " GHz";
                break;
            }
        }
        tally.record("loss rises monotonically from 10 MHz to 12.5 GHz", monotonic, detail);
    } else {
        tally.record("loss rises monotonically from 10 MHz to 12.5 GHz", false, "no ac data");
    }

    // pulse transient
    Waveform transient;
    bool tran_ok = false;
    {
        const fs::path deck = options.work / "channel_pulse.sp";
        write_pulse_deck(options, pulse, deck);
        std::string detail;
        tran_ok = run_ngspice(options, deck, options.work / "pulse.txt", detail);
        if (tran_ok) {
            try {
                transient = read_transient((options.work / "pulse.txt").string(), pulse_stop);
            } catch (const std::exception& error) {
                tran_ok = false;
                detail = error.what();
            }
        }
        tally.record("pulse transient ran to its stop time", tran_ok, detail);
    }

    // transient against the FFT of S21
    const std::string compare_name = "pulse response matches the FFT of S21";
    const std::string loss_name = "doubled channel loss is rejected";
    const std::string reversal_name = "time-reversed prediction is rejected";
    const std::string sign_name = "inverted pulse is rejected";
    const std::string polarity_name = "channel keeps polarity, main cursor largest";
    if (ac_ok && tran_ok) {
        const Waveform predicted = predict(sparameters, network, pulse, fft_points);
        const Cursors expected = cursors(predicted, 0.0, pulse_stop, unit_interval);
        const Cursors simulated = cursors(transient, 0.0, pulse_stop, unit_interval, expected.peak_time);

        std::cout << "  flight delay, pulse centre to peak: "
                  << (simulated.peak_time - pulse.centre) * 1e12 << " ps\n";
        print_cursors("transient", simulated);
        print_cursors("FFT      ", expected);

        double largest = std::abs(simulated.peak - expected.peak);
        for (std::size_t i = 0; i < expected.values.size(); ++i) {
            largest = std::max(largest, std::abs(simulated.values[i] - expected.values[i]));
        }
        std::cout << "  largest difference " << millivolts(largest, 3) << " mV, limit "
                  << millivolts(tolerance.value_fraction * expected.peak) << " mV; peak time difference "
                  << (simulated.peak_time - expected.peak_time) * 1e12 << " ps, limit "
                  << tolerance.time * 1e12 << " ps\n";

        const Verdict verdict = compare(expected, simulated, tolerance);
        std::string detail;
        for (const auto& failure : verdict.failures) detail += (detail.empty() ? "" : "; ") + failure;
        tally.record(compare_name, verdict.pass, detail);

        // The loss in dB doubles when |S21| is squared with the phase kept.
        Sparameters lossier = sparameters;
        for (std::size_t k = 0; k < lossier.s21.size(); ++k) {
            lossier.s21[k] *= std::abs(lossier.s21[k]);
            lossier.s12[k] *= std::abs(lossier.s12[k]);
        }
        const Waveform lossier_wave = predict(lossier, network, pulse, fft_points);
        const Cursors lossier_cursors = cursors(lossier_wave, 0.0, pulse_stop, unit_interval);
        const Cursors lossier_simulated =
            cursors(transient, 0.0, pulse_stop, unit_interval, lossier_cursors.peak_time);
        std::cout << "  with doubled loss the FFT peak is " << millivolts(lossier_cursors.peak) << " mV\n";
        tally.record(loss_name, !compare(lossier_cursors, lossier_simulated, tolerance).pass);

        // A conjugated spectrum runs the response backward in time.
        Sparameters reversed = sparameters;
        for (auto* vector : {&reversed.s11, &reversed.s21, &reversed.s12, &reversed.s22}) {
            for (Complex& value : *vector) value = std::conj(value);
        }
        const Cursors reversed_cursors =
            cursors(predict(reversed, network, pulse, fft_points), 0.0, pulse_stop, unit_interval);
        const Cursors reversed_simulated =
            cursors(transient, 0.0, pulse_stop, unit_interval, reversed_cursors.peak_time);
        tally.record(reversal_name, !compare(reversed_cursors, reversed_simulated, tolerance).pass);

        Waveform inverted = transient;
        for (double& value : inverted.value) value = -value;
        const Cursors inverted_cursors = cursors(inverted, 0.0, pulse_stop, unit_interval, expected.peak_time);
        tally.record(sign_name, !compare(expected, inverted_cursors, tolerance).pass);

        bool polarity = simulated.values[-first_cursor] > 0.0;
        for (double value : simulated.values) {
            polarity = polarity && std::abs(value) <= simulated.values[-first_cursor];
        }
        tally.record(polarity_name, polarity);
    } else {
        tally.record(compare_name, false, "no ac or transient data");
        tally.record(loss_name, false, "no ac or transient data");
        tally.record(reversal_name, false, "no ac or transient data");
        tally.record(sign_name, false, "no ac or transient data");
        tally.record(polarity_name, false, "no ac or transient data");
    }

    std::cout << tally.passed << " passed, " << tally.failed << " failed\n";
    return tally.failed == 0 ? 0 : 1;
}
