// =============================================================================
// cases.cpp    logic bench cases on synthetic front ends
// =============================================================================
#include "cases.hpp"

#include "model_eye.hpp"
#include "pattern.hpp"
#include "text.hpp"
#include "training.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <dirent.h>
#include <fstream>
#include <limits>
#include <map>
#include <random>
#include <vector>

namespace lrx {

namespace {

struct Expectation {
    std::string figure;
    double value;
    double tolerance;
};

struct Case {
    std::string name;
    std::string front;
    double amplitude_v = 0.0;
    double edge_ps = 0.0;
    double phase_ps = 0.0;
    int seed = 1;
    std::string scenario;
    std::string interrupt;        // sleep or reset
    std::string interrupt_state;  // state in which it comes
    double interrupt_after_us = 0.0;
    long eye_bits = 0;            // random bits of the h1 sweep
    int eye_seed = 0;
    std::vector<std::string> shown;  // printed, not judged
    std::string listed_miss;         // reason, for a known miss kept in
    std::vector<Expectation> expectations;
};

using Figures = std::map<std::string, double>;

constexpr int status_trained_bit = 11;

// -----------------------------------------------------------------------------
// Case files
// -----------------------------------------------------------------------------
Case read_case(const std::string& folder, const std::string& file)
{
    Case c;
    c.name = file.substr(0, file.size() - 5);
    const std::string path = folder + "/" + file;
    std::ifstream in(path);
    if (!in)
        throw ModelError("cannot read case " + path);

    std::map<std::string, int> seen;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        const auto tokens = split_blanks(line);
        if (tokens.empty())
            continue;
        const std::string& key = tokens[0];
        auto need = [&](std::size_t count) {
            if (tokens.size() != count + 1)
                throw ModelError(where + ": " + key + " takes " + std::to_string(count) + " values");
        };
        auto number_at = [&](std::size_t i) {
            double value = 0.0;
            if (!parse_number(tokens[i], value))
                throw ModelError(where + ": '" + tokens[i] + "' is not a finite number");
            return value;
        };
        if (key != "expect" && seen[key]++)
            throw ModelError(where + ": " + key + " given twice");

        if (key == "front") {
            need(1);
            c.front = folder + "/" + tokens[1];
        } else if (key == "pulse") {
            need(2);
            c.amplitude_v = number_at(1);
            c.edge_ps = number_at(2);
        } else if (key == "phase_ps") {
            need(1);
            c.phase_ps = number_at(1);
        } else if (key == "seed") {
            need(1);
            c.seed = static_cast<int>(number_at(1));
        } else if (key == "scenario") {
            need(1);
            c.scenario = tokens[1];
        } else if (key == "interrupt") {
            need(3);
            c.interrupt = tokens[1];
            c.interrupt_state = tokens[2];
            c.interrupt_after_us = number_at(3);
        } else if (key == "eye") {
            need(2);
            c.eye_bits = static_cast<long>(number_at(1));
            c.eye_seed = static_cast<int>(number_at(2));
        } else if (key == "show") {
            if (tokens.size() < 2)
                throw ModelError(where + ": show takes at least one figure");
            c.shown.assign(tokens.begin() + 1, tokens.end());
        } else if (key == "listed_miss") {
            if (tokens.size() < 2)
                throw ModelError(where + ": listed_miss takes a reason");
            for (std::size_t i = 1; i < tokens.size(); ++i)
                c.listed_miss += (i > 1 ? " " : "") + tokens[i];
        } else if (key == "expect") {
            need(3);
            c.expectations.push_back({tokens[1], number_at(2), number_at(3)});
        } else {
            throw ModelError(where + ": unknown key '" + key + "'");
        }
    }
    if (c.front.empty() || c.scenario.empty() || !(c.amplitude_v > 0.0) || c.expectations.empty())
        throw ModelError(path + ": a case needs front, pulse, scenario and at least one expect");
    if (c.scenario == "interrupt" && c.interrupt.empty())
        throw ModelError(path + ": scenario interrupt needs an interrupt line");
    if (c.scenario == "h1_sweep" && (c.eye_bits < 1000 || c.eye_seed < 1))
        throw ModelError(path + ": scenario h1_sweep needs an eye line of at least 1000 bits and a seed from 1");
    return c;
}

// -----------------------------------------------------------------------------
// Scenarios
// -----------------------------------------------------------------------------
void put_codes(Figures& figures, const Codes& codes)
{
    figures["h1"] = codes.h1;
    figures["h2"] = codes.h2;
    figures["dlev"] = codes.dlev;
    figures["trim_de"] = codes.trim[data_even];
    figures["trim_do"] = codes.trim[data_odd];
    figures["trim_ee"] = codes.trim[error_even];
    figures["trim_eo"] = codes.trim[error_odd];
}

int state_number(const std::string& name)
{
    for (int s = 0; s < 8; ++s)
        if (name == state_name(s))
            return s;
    throw ModelError("unknown sequencer state '" + name + "'");
}

// codes and cold-start flags of a training run
Figures cold_figures(const TrainRun& run)
{
    Figures figures;
    put_codes(figures, run.codes);
    figures["cal_fail"] = run.cal_fail;
    figures["declared"] = run.cold.declared;
    figures["error_free"] = run.cold.error_free;
    return figures;
}

// cold start, data, idle and wake
Figures run_cold(const Params& params, const Pulse& pulse, const LinkOptions& options)
{
    const TrainRun run = train_once(params, pulse, options);
    Figures figures = cold_figures(run);
    figures["errors"] = static_cast<double>(run.cold.errors);
    figures["cold_train_us"] = run.cold.ready_us;
    figures["prbs_lock"] = run.prbs_lock;
    if (run.cold.declared) {
        figures["wake_error_free"] = run.wake.error_free;
        figures["wake_errors"] = static_cast<double>(run.wake.errors);
        figures["wake_us"] = run.wake.ready_us;
        figures["codes_held"] = run.codes_held;
    }
    return figures;
}

// The calibration must flag its failure and never declare data, also for
// some time after.
Figures run_cal_fail(const Params& params, const Pulse& pulse, const LinkOptions& options)
{
    const BenchTiming timing;
    Link link(params, pulse, options);
    cold_start(link, params, timing);
    const double bound = training_bound_us(link);
    bool declared = false;
    link.run_until(
        [&](const LogicPins& pins) {
            declared = declared || pins.data_valid;
            return pins.cal_fail || pins.data_valid;
        },
        bound);
    const double after_us = 5.0;
    link.run_until(
        [&](const LogicPins& pins) {
            declared = declared || pins.data_valid;
            return false;
        },
        after_us);

    Figures figures;
    put_codes(figures, link.pins().codes);
    figures["cal_fail"] = link.pins().cal_fail;
    figures["declared"] = declared;
    figures["pd"] = link.pins().pd;
    figures["state"] = link.state();
    return figures;
}

// sleep, reset or restart while training, then on to data
Figures run_interrupt(const Case& c, const Params& params, const Pulse& pulse, const LinkOptions& options)
{
    const BenchTiming timing;
    Link link(params, pulse, options);
    const double release = cold_start(link, params, timing);
    const double bound = training_bound_us(link);
    const int target = state_number(c.interrupt_state);
    if (!link.run_until([&](const LogicPins&) { return link.state() == target; }, bound))
        throw ModelError(c.name + ": the sequencer never reached " + c.interrupt_state);
    link.run_for(c.interrupt_after_us);

    Figures figures;
    const int interrupted_in = link.state();
    figures["interrupted_in"] = interrupted_in;
    double start = 0.0;
    if (c.interrupt == "sleep") {
        link.set_sleep(true);
        figures["idle_entered"] =
            link.run_until([&](const LogicPins&) { return link.state() == static_cast<int>(State::idle); }, 1.0);
        link.run_for(timing.idle_us);
        figures["trained_in_idle"] = (link.read_register(reg::status) >> status_trained_bit) & 1;
        link.set_sleep(false);
        start = link.now_us();
    } else if (c.interrupt == "reset") {
        start = cold_start(link, params, timing);
    } else if (c.interrupt == "restart") {
        link.write_register(reg::ctrl, 1);
        start = link.now_us();
        if (interrupted_in == static_cast<int>(State::cold_wait)) {
            link.run_until([&](const LogicPins&) { return link.state() != static_cast<int>(State::cold_wait); },
                           bound);
            figures["cold_wait_us"] = link.now_us() - release;
        }
    } else {
        throw ModelError(c.name + ": interrupt is sleep, reset or restart, not '" + c.interrupt + "'");
    }

    // the path from here to data
    link.mark_states();
    const Settling settling = settle_data(link, start, bound, timing);
    put_codes(figures, link.pins().codes);
    figures["cal_fail"] = link.pins().cal_fail;
    figures["declared"] = settling.declared;
    figures["error_free"] = settling.error_free;
    figures["errors"] = static_cast<double>(settling.errors);
    figures["ready_us"] = settling.ready_us;
    figures["cal_after"] = link.state_seen(State::cal);
    figures["readapt_after"] = link.state_seen(State::readapt);
    return figures;
}

// Fair random bits from a fixed seed. mt19937_64 is defined to the bit by the
// standard, so every host folds the same pattern.
std::vector<int> random_bits(int seed, long count)
{
    std::mt19937_64 generator(static_cast<std::uint64_t>(seed));
    std::vector<int> bits(static_cast<std::size_t>(count));
    for (auto& bit : bits)
        bit = static_cast<int>(generator() >> 63);
    return bits;
}

// Eye heights of both summers at fixed codes, noise and jitter off: at the
// sampling instant itself and folded over one UI either side, as the model's
// eye reads it. The fold costs about 300 times the instant, so it is taken
// only where asked.
struct SweptEye {
    double at_instant_mv = 0.0;  // worse summer
    double folded_mv = 0.0;      // worse summer
};

SweptEye swept_eye(const Params& params, const Pulse& pulse, const std::vector<int>& bits, const Codes& codes,
                   double phase_ps, bool fold)
{
    constexpr std::size_t tail_bits = 4;
    Core core(params, CoreOptions::recorded(phase_ps));
    const PadPattern pattern(pulse, params, bits, false, 0.0);
    run_words(core, params, pattern, codes, static_cast<std::int64_t>((bits.size() + 2) / 8 + 1));

    std::vector<Instant> instants[2];
    for (std::size_t n = eye_skip_bits; n + tail_bits < bits.size(); ++n)
        instants[n % 2].push_back({core.bit_time_ps(static_cast<std::int64_t>(n)), bits[n]});

    SweptEye eye;
    eye.at_instant_mv = std::numeric_limits<double>::infinity();
    eye.folded_mv = std::numeric_limits<double>::infinity();
    for (int phase = 0; phase < 2; ++phase) {
        const auto signal = [&](double t) { return core.summer_output(phase, t); };
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        for (const auto& instant : instants[phase]) {
            const double v = signal(instant.time);
            if (instant.bit)
                lowest_one = std::min(lowest_one, v);
            else
                highest_zero = std::max(highest_zero, v);
        }
        eye.at_instant_mv = std::min(eye.at_instant_mv, lowest_one - highest_zero);
        if (fold)
            eye.folded_mv = std::min(eye.folded_mv, fold_eye(signal, instants[phase], params.ui_ps, eye_step_ps).height);
    }
    return eye;
}

// Codes whose eye lies within this of the best all count as the optimum. An
// offset in the summer leaves its two saturation levels unequal, so the top
// of the eye can stay flat over several codes, where only the taps' settling
// tail tells them apart, by far less than this.
constexpr double optimum_tie_mv = 0.01;

// Cold start, then h1 swept over its whole range with every other code as
// trained, judged on the eye at the sampling instant. The optimum reported
// is the code of the optimum nearest the trained one.
Figures run_h1_sweep(const Case& c, const Params& params, const Pulse& pulse, const LinkOptions& options)
{
    const TrainRun run = train_once(params, pulse, options);
    Figures figures = cold_figures(run);

    const std::vector<int> bits = random_bits(c.eye_seed, c.eye_bits);
    Codes codes = run.codes;
    std::vector<double> eyes;
    for (int h1 = tap_lowest; h1 <= tap_highest; ++h1) {
        codes.h1 = h1;
        eyes.push_back(swept_eye(params, pulse, bits, codes, options.phase_ps, false).at_instant_mv);
    }
    const double best_eye = *std::max_element(eyes.begin(), eyes.end());
    int lowest = tap_highest + 1, highest = tap_lowest - 1, nearest = 0;
    for (int h1 = tap_lowest; h1 <= tap_highest; ++h1) {
        if (eyes[static_cast<std::size_t>(h1 - tap_lowest)] < best_eye - optimum_tie_mv)
            continue;
        if (lowest > tap_highest || std::abs(h1 - run.codes.h1) < std::abs(nearest - run.codes.h1))
            nearest = h1;
        lowest = std::min(lowest, h1);
        highest = std::max(highest, h1);
    }

    codes.h1 = run.codes.h1;
    const SweptEye trained = swept_eye(params, pulse, bits, codes, options.phase_ps, true);
    codes.h1 = nearest;
    const SweptEye optimum = swept_eye(params, pulse, bits, codes, options.phase_ps, true);
    figures["h1_optimum"] = nearest;
    figures["h1_optimum_lowest"] = lowest;
    figures["h1_optimum_highest"] = highest;
    figures["h1_from_optimum"] = run.codes.h1 - nearest;
    figures["eye_trained_mv"] = trained.at_instant_mv;
    figures["eye_optimum_mv"] = optimum.at_instant_mv;
    figures["folded_eye_trained_mv"] = trained.folded_mv;
    figures["folded_eye_optimum_mv"] = optimum.folded_mv;
    return figures;
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

}  // namespace

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------
Pulse trapezoid_pulse(const Params& params, double amplitude_v, double edge_ps)
{
    if (!(edge_ps > 0.0) || edge_ps >= params.ui_ps)
        throw ModelError("the pulse edge must lie between 0 and one UI");
    const double dt = params.fe_dt_ps;
    const long margin = 8;
    const long last = static_cast<long>(std::ceil((params.ui_ps + edge_ps) / dt)) + margin;
    Pulse pulse;
    pulse.first_index = -margin;
    for (long i = -margin; i <= last; ++i) {
        const double t = static_cast<double>(i) * dt;
        double v = 0.0;
        if (t > 0.0 && t < edge_ps)
            v = t / edge_ps;
        else if (t >= edge_ps && t <= params.ui_ps)
            v = 1.0;
        else if (t > params.ui_ps && t < params.ui_ps + edge_ps)
            v = 1.0 - (t - params.ui_ps) / edge_ps;
        pulse.volts.push_back(amplitude_v * v);
    }
    return pulse;
}

int run_logic_cases(const std::string& folder)
{
    std::vector<std::string> files;
    DIR* dir = opendir(folder.c_str());
    if (!dir)
        throw ModelError("cannot open the case folder " + folder);
    while (const dirent* entry = readdir(dir)) {
        const std::string name = entry->d_name;
        if (name.size() > 5 && name.compare(name.size() - 5, 5, ".case") == 0)
            files.push_back(name);
    }
    closedir(dir);
    std::sort(files.begin(), files.end());
    if (files.empty())
        throw ModelError("no .case files in " + folder);

    // Every case is read before the first runs, so a bad file stops the bench early.
    std::vector<Case> cases;
    for (const auto& file : files)
        cases.push_back(read_case(folder, file));

    int failures = 0;
    int listed = 0;
    for (const auto& c : cases) {
        const Params params = read_params(c.front);
        const Pulse pulse = trapezoid_pulse(params, c.amplitude_v, c.edge_ps);
        LinkOptions options;
        options.phase_ps = c.phase_ps;
        options.seed = c.seed;

        Figures figures;
        if (c.scenario == "cold")
            figures = run_cold(params, pulse, options);
        else if (c.scenario == "cal_fail")
            figures = run_cal_fail(params, pulse, options);
        else if (c.scenario == "interrupt")
            figures = run_interrupt(c, params, pulse, options);
        else if (c.scenario == "h1_sweep")
            figures = run_h1_sweep(c, params, pulse, options);
        else
            throw ModelError(c.name + ": unknown scenario '" + c.scenario + "'");

        std::string misses, shown;
        for (const auto& figure : c.shown) {
            const auto found = figures.find(figure);
            if (found == figures.end())
                throw ModelError(c.name + ": the scenario gives no figure '" + figure + "'");
            shown += " " + figure + "=" + format(found->second);
        }
        for (const auto& expectation : c.expectations) {
            const auto found = figures.find(expectation.figure);
            if (found == figures.end())
                throw ModelError(c.name + ": the scenario gives no figure '" + expectation.figure + "'");
            const double got = found->second;
            shown += " " + expectation.figure + "=" + format(got);
            if (!(std::fabs(got - expectation.value) <= expectation.tolerance))
                misses += " " + expectation.figure + " " + format(got) + " (expected " + format(expectation.value) +
                          " +- " + format(expectation.tolerance) + ")";
        }
        // A listed miss that passes counts as a failure, so the list never
        // outlives the fault.
        if (!c.listed_miss.empty() && !misses.empty()) {
            std::printf("case %-24s LISTED MISS%s;%s (%s)\n", c.name.c_str(), misses.c_str(), shown.c_str(),
                        c.listed_miss.c_str());
            ++listed;
        } else if (!c.listed_miss.empty()) {
            std::printf("case %-24s MISS listed as a miss but passes, take it off the list;%s\n", c.name.c_str(),
                        shown.c_str());
            ++failures;
        } else if (misses.empty()) {
            std::printf("case %-24s pass %s\n", c.name.c_str(), shown.c_str());
        } else {
            std::printf("case %-24s MISS%s;%s\n", c.name.c_str(), misses.c_str(), shown.c_str());
            ++failures;
        }
        std::fflush(stdout);
    }
    std::printf("listed_misses = %d\n", listed);
    return failures;
}

}  // namespace lrx
