// =============================================================================
// lrxmodel.cpp    command-line front end of the link model
// =============================================================================
#include "calibrate.hpp"
#include "cases.hpp"
#include "model_eye.hpp"
#include "params.hpp"
#include "prbs.hpp"
#include "options.hpp"
#include "sensitivity.hpp"
#include "stat_eye.hpp"
#include "text.hpp"
#include "training.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace lrx;

namespace {

const char* usage_text = R"(usage: lrxmodel COMMAND --option value ...

  train  --params P --pulse F --seed S [--trace CSV] [--noise on|off] [--jitter on|off]
  eye    --params P --pulse F --bits FILE --lead T --phase-ps X
         --codes h1,h2,dlev,trim_de,trim_do,trim_ee,trim_eo
  logic  --cases DIR
  stateye --params P --pulse F --codes h1,h2,dlev,trim_de,trim_do,trim_ee,trim_eo --phase-ps X
         [--probability P] [--noise on|off] [--jitter on|off] [--out CSV] [--bits N --seed S]
  bathtub --params P --pulse F --codes h1,h2,dlev,trim_de,trim_do,trim_ee,trim_eo --bits N --seed S
         [--from-ps A --to-ps B] [--step-ps D] [--out CSV] [--noise on|off] [--jitter on|off]
  sensitivity --params P --pulse F --seed S [--bits N] [--resolution R]
  calibrate --trim FILE --cal-mv de,do,ee,eo [--noise-mv X] [--seed S]   (mV)

--lead in seconds, --phase-ps, --from-ps, --to-ps and --step-ps in ps, --resolution
as a fraction of the full swing. Results go to stdout as 'name = value'.
)";

// -----------------------------------------------------------------------------
// Options
// -----------------------------------------------------------------------------
class Options : public CommandOptions {
public:
    using CommandOptions::CommandOptions;

    double number(const std::string& name) const
    {
        double value = 0.0;
        if (!parse_number(text(name), value))
            throw ModelError("--" + name + ": '" + text(name) + "' is not a finite number");
        return value;
    }

    bool switch_on(const std::string& name) const
    {
        if (!has(name) || text(name) == "on")
            return true;
        if (text(name) == "off")
            return false;
        throw ModelError("--" + name + " takes on or off");
    }
};

int integer(const std::string& token, const std::string& what)
{
    double value = 0.0;
    if (!parse_number(token, value) || value != std::floor(value) || std::fabs(value) > 1e6)
        throw ModelError(what + ": '" + token + "' is not an integer");
    return static_cast<int>(value);
}

// h1,h2,dlev,trim_de,trim_do,trim_ee,trim_eo
Codes parse_codes(const std::string& text)
{
    const auto items = split_commas(text);
    if (items.size() != 7)
        throw ModelError("--codes takes seven codes: h1,h2,dlev,trim_de,trim_do,trim_ee,trim_eo");
    Codes codes;
    codes.h1 = integer(items[0], "h1");
    codes.h2 = integer(items[1], "h2");
    codes.dlev = integer(items[2], "dlev");
    for (std::size_t s = 0; s < 4; ++s)
        codes.trim[s] = integer(items[3 + s], "trim");
    auto in_range = [](int code, int lowest, int highest) { return code >= lowest && code <= highest; };
    if (!in_range(codes.h1, tap_lowest, tap_highest) || !in_range(codes.h2, tap_lowest, tap_highest) ||
        !in_range(codes.dlev, dlev_lowest, dlev_highest))
        throw ModelError("--codes: a tap or dlev code lies outside its range");
    for (int trim : codes.trim)
        if (!in_range(trim, trim_lowest, trim_highest))
            throw ModelError("--codes: a trim code lies outside -32..31");
    return codes;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print_int(const std::string& name, long long value)
{
    std::printf("%s = %lld\n", name.c_str(), value);
}

void print_eye(const ModelEye& eye)
{
    print("eye_height_even_mv", eye.even.height);
    print("eye_width_even_ui", eye.even.width_ui);
    print("eye_height_odd_mv", eye.odd.height);
    print("eye_width_odd_ui", eye.odd.width_ui);
    print("eye_height_mv", eye.worst.height);
    print("eye_width_ui", eye.worst.width_ui);
    print("eye_centre_even_ps", eye.even.centre);
    print("eye_centre_odd_ps", eye.odd.centre);
}

// noise and jitter as the model states them, or off
StatSettings stat_settings(const Params& params, bool noise, bool jitter, double probability)
{
    StatSettings settings;
    settings.noise_mv = noise ? params.noise_mv_rms : 0.0;
    settings.rj_ps = jitter ? params.rj_ps_rms : 0.0;
    settings.dj_ps_pp = jitter ? params.dj_ps_pp : 0.0;
    settings.probability = probability;
    settings.scan_ps = 0.5 * params.ui_ps;
    return settings;
}

void print_stat_eye(const std::string& name, const ModelStatEye& eye, double phase_ps, const StatSettings& settings)
{
    print(name + "_mv", eye.height_mv);
    print(name + "_even_mv", eye.even.height_mv);
    print(name + "_odd_mv", eye.odd.height_mv);
    print(name + "_probability", settings.probability);
    print(name + "_noise_mv_rms", settings.noise_mv);
    print(name + "_rj_ps_rms", settings.rj_ps);
    print(name + "_dj_ps_pp", settings.dj_ps_pp);
    print(name + "_best_even_ps", eye.even.best_ps - phase_ps);
    print(name + "_best_odd_ps", eye.odd.best_ps - phase_ps);
    print(name + "_at_phase_mv", std::min(eye.even.centre_height_mv, eye.odd.centre_height_mv));
    print(name + "_worst_case_mv", std::min(eye.even.worst_case_mv, eye.odd.worst_case_mv));
    print_int(name + "_cursors", eye.even.cursors);
    print(name + "_pulse_tail_fraction", eye.even.tail_fraction);

    // bathtub of the lower eye at the probability
    const auto& instants = eye.even.scan_ps;
    std::vector<double> lower(instants.size());
    for (std::size_t i = 0; i < instants.size(); ++i)
        lower[i] = std::min(eye.even.scan_height_mv[i], eye.odd.scan_height_mv[i]);
    const Opening open = opening_of(instants, lower);
    print(name + "_width_ui", open.width_ps / eye.ui_ps);
    print_int(name + "_width_bounded", open.bounded ? 1 : 0);
}

// -----------------------------------------------------------------------------
// Commands
// -----------------------------------------------------------------------------
int run_train(int argc, char** argv)
{
    const Options options(argc, argv, {"params", "pulse", "seed"}, {"trace", "noise", "jitter"});
    const Params params = read_params(options.text("params"));
    const Pulse pulse = read_pulse(options.text("pulse"), params);
    const int seed = integer(options.text("seed"), "--seed");
    if (seed < 1 || seed > 127)
        throw ModelError("--seed must lie in 1..127");
    const bool noise = options.switch_on("noise");
    const bool jitter = options.switch_on("jitter");

    const Training training = train(params, pulse, seed, noise, jitter, options.text("trace"));
    const TrainRun& run = training.run;
    const Codes& c = run.codes;

    print_int("ctle_code", c.ctle);
    print_int("h1_code", c.h1);
    print_int("h2_code", c.h2);
    print_int("dlev_code", c.dlev);
    print_int("trim_de", c.trim[data_even]);
    print_int("trim_do", c.trim[data_odd]);
    print_int("trim_ee", c.trim[error_even]);
    print_int("trim_eo", c.trim[error_odd]);
    print_int("cal_fail", run.cal_fail ? 1 : 0);
    print("cold_train_us", run.cold.error_free ? run.cold.ready_us : run.cold.declared_us);
    print_int("error_free_after_train", run.cold.error_free ? 1 : 0);
    print_int("errors_after_train", run.cold.errors);
    print_int("prbs_lock", run.prbs_lock ? 1 : 0);
    if (run.cold.declared) {
        print("wake_us", run.wake.error_free ? run.wake.ready_us : BenchTiming{}.wake_window_us);
        print_int("error_free_after_wake", run.wake.error_free ? 1 : 0);
        print_int("errors_after_wake", run.wake.errors);
        print_int("codes_held_in_idle", run.codes_held ? 1 : 0);
    }
    print("sample_phase_ps", run.phase_ps);
    print("first_phase_ps", training.first_phase_ps);
    if (training.eye_measured) {
        print_eye(training.eye);
        const StatSettings settings = stat_settings(params, noise, jitter, stat_probability);
        const ModelStatEye stat = model_stat_eye(params, pulse, c, run.phase_ps, settings);
        print_stat_eye("eye_1e12", stat, run.phase_ps, settings);
        print("eye_1e12_fold_mv", training.eye.height_1e12);
        print("eye_1e12_fold_even_mv", training.eye.height_1e12_even);
        print("eye_1e12_fold_odd_mv", training.eye.height_1e12_odd);
    }
    print("t_cold_us", run.t_cold_us);
    print("t_bias_ns", run.t_bias_ns);
    print("noise_mv_rms", noise ? params.noise_mv_rms : 0.0);
    print("rj_ps_rms", jitter ? params.rj_ps_rms : 0.0);
    print("dj_ps_pp", jitter ? params.dj_ps_pp : 0.0);
    print_int("bits", run.core_bits);
    print("bits_per_second", run.core_seconds > 0.0 ? static_cast<double>(run.core_bits) / run.core_seconds : 0.0);

    // A code at an end of its range means the loop ran out of range (L9).
    std::vector<std::string> pinned;
    auto check = [&](const char* name, int code, int lowest, int highest) {
        if (code <= lowest || code >= highest)
            pinned.push_back(std::string(name) + " = " + std::to_string(code));
    };
    check("dlev", c.dlev, dlev_lowest, dlev_highest);
    check("h1", c.h1, tap_lowest, tap_highest);
    check("h2", c.h2, tap_lowest, tap_highest);
    const char* trim_names[] = {"trim_de", "trim_do", "trim_ee", "trim_eo"};
    for (int s = 0; s < 4; ++s)
        check(trim_names[s], c.trim[static_cast<std::size_t>(s)], trim_lowest, trim_highest);

    // The sequencer's own timers decide. A front end still settling is modelled, not corrected.
    if (params.cold_settle_us > run.t_cold_us)
        std::fprintf(stderr, "lrxmodel: cold_settle_us %.4g exceeds the cold wait of %.4g us, so calibration starts "
                             "on an unsettled front end\n", params.cold_settle_us, run.t_cold_us);
    if (params.bias_settle_ns > run.t_bias_ns)
        std::fprintf(stderr, "lrxmodel: bias_settle_ns %.4g exceeds the bias wait of %.4g ns, so the front end is "
                             "still settling after it\n", params.bias_settle_ns, run.t_bias_ns);

    int status = 0;
    if (run.cal_fail) {
        std::fprintf(stderr, "lrxmodel: calibration failed\n");
        status = 1;
    } else if (!run.cold.declared) {
        std::fprintf(stderr, "lrxmodel: no data declared within %.1f us of reset release\n", run.cold.declared_us);
        status = 1;
    }
    for (const auto& code : pinned) {
        std::fprintf(stderr, "lrxmodel: trained code at the end of its range: %s\n", code.c_str());
        status = 1;
    }
    return status;
}

int run_eye(int argc, char** argv)
{
    const Options options(argc, argv, {"params", "pulse", "bits", "lead", "codes", "phase-ps"}, {});
    const Params params = read_params(options.text("params"));
    const Pulse pulse = read_pulse(options.text("pulse"), params);
    const auto bits = read_bits(options.text("bits"));
    const double lead_ps = options.number("lead") * 1e12;
    const double phase_ps = options.number("phase-ps");

    const Codes codes = parse_codes(options.text("codes"));

    const ModelEye eye = measure_model_eye(params, pulse, bits, lead_ps, codes, phase_ps);
    print_eye(eye);
    print_int("bits", static_cast<long long>(bits.size()));
    print_int("bits_folded", static_cast<long long>(eye.folded));
    return 0;
}

int run_logic(int argc, char** argv)
{
    const Options options(argc, argv, {"cases"}, {});
    const int failures = run_logic_cases(options.text("cases"));
    print_int("failures", failures);
    return 0;
}

int run_calibrate(int argc, char** argv)
{
    const Options options(argc, argv, {"trim", "cal-mv"}, {"noise-mv", "seed"});
    CalibrationSetup setup;
    setup.trim_mv = read_trim_table(options.text("trim"));
    const auto items = split_commas(options.text("cal-mv"));
    if (items.size() != 4)
        throw ModelError("--cal-mv takes four values: de,do,ee,eo");
    for (std::size_t s = 0; s < 4; ++s)
        if (!parse_number(items[s], setup.cal_mv[s]))
            throw ModelError("--cal-mv: '" + items[s] + "' is not a finite number");
    if (options.has("noise-mv")) {
        setup.noise_mv = options.number("noise-mv");
        if (setup.noise_mv < 0.0)
            throw ModelError("--noise-mv must not be negative");
    }
    if (options.has("seed")) {
        const int seed = integer(options.text("seed"), "--seed");
        if (seed < 1)
            throw ModelError("--seed must be at least 1");
        setup.seed = static_cast<std::uint64_t>(seed);
    }

    const Calibration result = calibrate(setup);
    const char* names[] = {"de", "do", "ee", "eo"};
    for (std::size_t s = 0; s < 4; ++s)
        print_int(std::string("trim_") + names[s], result.trim[s]);
    for (std::size_t s = 0; s < 4; ++s)
        print_int(std::string("fail_") + names[s], result.failed[s] ? 1 : 0);
    print_int("cal_fail", result.cal_fail ? 1 : 0);
    print_int("cal_word_clocks", result.cal_word_clocks);
    return 0;
}

// -----------------------------------------------------------------------------
// Margins
// -----------------------------------------------------------------------------
std::int64_t bit_count(const Options& options, const std::string& name, std::int64_t fallback)
{
    if (!options.has(name))
        return fallback;
    const double value = options.number(name);
    if (value != std::floor(value) || value < 1.0 || value > 1e10)
        throw ModelError("--" + name + ": '" + options.text(name) + "' is not a count of bits");
    return static_cast<std::int64_t>(value);
}

int seed_of(const Options& options)
{
    const int seed = integer(options.text("seed"), "--seed");
    if (seed < 1 || seed > 127)
        throw ModelError("--seed must lie in 1..127");
    return seed;
}

// The statistical eye at the given codes and instant, and with --bits a long
// random run of the core against it at --probability.
int run_stat_eye(int argc, char** argv)
{
    const Options options(argc, argv, {"params", "pulse", "codes", "phase-ps"},
                          {"probability", "noise", "jitter", "bits", "seed", "out"});
    const Params params = read_params(options.text("params"));
    const Pulse pulse = read_pulse(options.text("pulse"), params);
    const Codes codes = parse_codes(options.text("codes"));
    const double phase_ps = options.number("phase-ps");
    const double probability = options.has("probability") ? options.number("probability") : stat_probability;
    const StatSettings settings =
        stat_settings(params, options.switch_on("noise"), options.switch_on("jitter"), probability);

    const ModelStatEye eye = model_stat_eye(params, pulse, codes, phase_ps, settings);
    print_stat_eye("stat_eye", eye, phase_ps, settings);

    // bathtub, each instant from the given one
    const auto& instants = eye.even.scan_ps;
    if (options.has("out")) {
        std::ofstream out(options.text("out"));
        if (!out)
            throw ModelError("cannot write " + options.text("out"));
        out << "offset_ps,eye_height_even_mv,eye_height_odd_mv\n";
        char row[96];
        for (std::size_t i = 0; i < instants.size(); ++i) {
            std::snprintf(row, sizeof row, "%.3f,%.4f,%.4f\n", instants[i] - phase_ps, eye.even.scan_height_mv[i],
                          eye.odd.scan_height_mv[i]);
            out << row;
        }
        if (!out)
            throw ModelError("writing " + options.text("out") + " failed");
    }
    if (!options.has("bits"))
        return 0;

    // The long run samples at the given instant, so it is held against the
    // statistical eye there and not at its best instant.
    if (options.has("seed") != options.has("bits"))
        throw ModelError("--bits and --seed go together");
    const std::int64_t bits = bit_count(options, "bits", 0);
    const int seed = seed_of(options);
    const LongRun run = long_run(params, pulse, codes, phase_ps, settings, bits, static_cast<std::uint64_t>(seed));
    const double stat = std::min(eye.even.centre_height_mv, eye.odd.centre_height_mv);
    print("long_run_eye_mv", run.height_mv);
    print("long_run_eye_even_mv", run.height_even_mv);
    print("long_run_eye_odd_mv", run.height_odd_mv);
    print("stat_eye_at_phase_even_mv", eye.even.centre_height_mv);
    print("stat_eye_at_phase_odd_mv", eye.odd.centre_height_mv);
    print("long_run_less_stat_eye_mv", run.height_mv - stat);
    print("long_run_less_stat_eye_even_mv", run.height_even_mv - eye.even.centre_height_mv);
    print("long_run_less_stat_eye_odd_mv", run.height_odd_mv - eye.odd.centre_height_mv);
    print("long_run_stat_eye_error_mv", std::max(std::fabs(run.height_even_mv - eye.even.centre_height_mv),
                                                 std::fabs(run.height_odd_mv - eye.odd.centre_height_mv)));
    print_int("long_run_bits", run.bits);
    print_int("long_run_tail_samples", run.tail_samples);
    return 0;
}

int run_bathtub(int argc, char** argv)
{
    const Options options(argc, argv, {"params", "pulse", "codes", "bits", "seed"},
                          {"from-ps", "to-ps", "step-ps", "out", "noise", "jitter"});
    Params params = read_params(options.text("params"));
    if (!options.switch_on("noise"))
        params.noise_mv_rms = 0.0;
    if (!options.switch_on("jitter"))
        params.rj_ps_rms = 0.0;
    const Pulse pulse = read_pulse(options.text("pulse"), params);
    const Codes codes = parse_codes(options.text("codes"));
    const std::int64_t bits = bit_count(options, "bits", 0);
    const int seed = seed_of(options);

    // the scan defaults to 0.6 UI either side of the pulse response's peak
    if (options.has("from-ps") != options.has("to-ps"))
        throw ModelError("--from-ps and --to-ps go together");
    const double peak = summer_peak_ps(params, pulse);
    const double from = options.has("from-ps") ? options.number("from-ps") : peak - 0.6 * params.ui_ps;
    const double to = options.has("to-ps") ? options.number("to-ps") : peak + 0.6 * params.ui_ps;
    const double step = options.has("step-ps") ? options.number("step-ps") : 1.0;

    const Bathtub bathtub = measure_bathtub(params, pulse, codes, seed, bits, from, to, step);

    // rows
    if (options.has("out")) {
        std::ofstream out(options.text("out"));
        if (!out)
            throw ModelError("cannot write " + options.text("out"));
        out << "phase_ps,eye_height_even_mv,eye_height_odd_mv\n";
        char row[96];
        for (const auto& point : bathtub.points) {
            std::snprintf(row, sizeof row, "%.4f,%.4f,%.4f\n", point.phase_ps, point.height_even_mv,
                          point.height_odd_mv);
            out << row;
        }
        if (!out)
            throw ModelError("writing " + options.text("out") + " failed");
    } else {
        for (const auto& point : bathtub.points)
            std::printf("phase_ps = %.4f  eye_height_even_mv = %.4f  eye_height_odd_mv = %.4f\n", point.phase_ps,
                        point.height_even_mv, point.height_odd_mv);
    }

    // summary
    print("bathtub_width_ps", bathtub.worst.width_ps);
    print("bathtub_width_even_ps", bathtub.even.width_ps);
    print("bathtub_width_odd_ps", bathtub.odd.width_ps);
    print("bathtub_centre_ps", bathtub.worst.centre_ps);
    print("bathtub_peak_ps", bathtub.worst.peak_phase_ps);
    print("bathtub_peak_mv", bathtub.worst.peak_height_mv);
    print("phase_step_ps", step);
    print("noise_mv_rms", params.noise_mv_rms);
    print("rj_ps_rms", params.rj_ps_rms);
    print_int("bits", bits);

    if (!bathtub.worst.bounded || !bathtub.even.bounded || !bathtub.odd.bounded) {
        std::fprintf(stderr, "lrxmodel: the eye is still open at an end of the scan, so the width is cut short\n");
        return 1;
    }
    if (!(bathtub.worst.peak_height_mv > 0.0))
        std::fprintf(stderr, "lrxmodel: the eye is closed at every instant of the scan\n");
    return 0;
}

int run_sensitivity(int argc, char** argv)
{
    const Options options(argc, argv, {"params", "pulse", "seed"}, {"bits", "resolution"});
    const Params params = read_params(options.text("params"));
    const Pulse pulse = read_pulse(options.text("pulse"), params);
    const int seed = seed_of(options);
    const std::int64_t bits = bit_count(options, "bits", 1000000);
    const double resolution = options.has("resolution") ? options.number("resolution") : 0.02;

    const Sensitivity sensitivity = find_sensitivity(params, pulse, seed, bits, resolution);
    for (const auto& trial : sensitivity.trials)
        std::fprintf(stderr, "lrxmodel: swing %.4f: declared %d, trained %d, %lld errors in %lld bits\n",
                     trial.fraction, trial.declared ? 1 : 0, trial.trained ? 1 : 0,
                     static_cast<long long>(trial.errors), static_cast<long long>(trial.bits));

    const SwingTrial& found = sensitivity.found;
    const SwingTrial& below = sensitivity.below;
    print("sensitivity_mvppd", found.fraction * bench_swing_mvppd);
    print("sensitivity_fraction", found.fraction);
    print("full_swing_mvppd", bench_swing_mvppd);
    print("pad_dc_mvppd", pad_dc_swing_mvppd(scaled_pulse(pulse, found.fraction), params));
    print("resolution_fraction", resolution);
    print_int("bits", found.bits);
    print_int("errors", found.errors);
    print_int("h1_code", found.codes.h1);
    print_int("h2_code", found.codes.h2);
    print_int("dlev_code", found.codes.dlev);
    print("sample_phase_ps", found.phase_ps);
    print("eye_height_mv", found.eye_height_mv);
    if (sensitivity.below_tried) {
        print("fraction_step_below", below.fraction);
        print("mvppd_step_below", below.fraction * bench_swing_mvppd);
        print_int("declared_step_below", below.declared ? 1 : 0);
        print_int("trained_step_below", below.trained ? 1 : 0);
        print_int("bits_step_below", below.bits);
        print_int("errors_step_below", below.errors);
    }
    print_int("trials", static_cast<long long>(sensitivity.trials.size()));

    if (sensitivity.below_tried && below.passed(bits)) {
        std::fprintf(stderr, "lrxmodel: the swing one step below passes too, so the search was not monotonic\n");
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage_text, stderr);
        return 2;
    }
    const std::string command = argv[1];
    try {
        if (command == "train")
            return run_train(argc, argv);
        if (command == "eye")
            return run_eye(argc, argv);
        if (command == "logic")
            return run_logic(argc, argv);
        if (command == "stateye")
            return run_stat_eye(argc, argv);
        if (command == "bathtub")
            return run_bathtub(argc, argv);
        if (command == "calibrate")
            return run_calibrate(argc, argv);
        if (command == "sensitivity")
            return run_sensitivity(argc, argv);
        std::fprintf(stderr, "lrxmodel: unknown command '%s'\n%s", command.c_str(), usage_text);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lrxmodel %s: %s\n", command.c_str(), error.what());
        return 1;
    }
}
