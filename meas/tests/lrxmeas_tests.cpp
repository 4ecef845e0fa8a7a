// =============================================================================
// lrxmeas_tests.cpp    synthetic signals with known answers
// =============================================================================
#include "check.hpp"
#include "dfe.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "fir.hpp"
#include "prbs.hpp"
#include "pulse.hpp"
#include "text.hpp"
#include "wave.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace lrx;

namespace {

std::string tool;     // the lrxmeas executable
std::string cases;    // committed inputs
std::string scratch;  // files written here, under the build tree

int passed = 0;
int failed = 0;

// -----------------------------------------------------------------------------
// Tally
// -----------------------------------------------------------------------------
void expect(bool ok, const std::string& what)
{
    std::printf("%s  %s\n", ok ? "ok  " : "FAIL", what.c_str());
    (ok ? passed : failed)++;
}

void expect_near(double got, double want, double tolerance, const std::string& what)
{
    char text[160];
    std::snprintf(text, sizeof text, " (got %.6g, want %.6g +- %.2g)", got, want, tolerance);
    expect(std::fabs(got - want) <= tolerance, what + text);
}

void expect_error(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const MeasError& error) {
        expect(true, what + " (" + error.what() + ")");
        return;
    } catch (const std::exception& error) {
        expect(false, what + " (wrong exception type: " + error.what() + ")");
        return;
    }
    expect(false, what + " (no error raised)");
}

void section(const std::string& title)
{
    std::printf("\n%s\n", title.c_str());
}

// -----------------------------------------------------------------------------
// Files and the tool
// -----------------------------------------------------------------------------
std::string in_scratch(const std::string& name) { return scratch + "/" + name; }
std::string in_cases(const std::string& name) { return cases + "/" + name; }

// Piecewise-linear columns on a shared time axis, as wrdata writes them.
void write_wave(const std::string& path, const std::vector<std::string>& names, const std::vector<double>& time,
                const std::vector<std::vector<double>>& columns)
{
    std::ofstream out(path);
    out << " time";
    for (const auto& name : names)
        out << "  " << name;
    out << '\n';
    char text[40];
    for (std::size_t i = 0; i < time.size(); ++i) {
        std::snprintf(text, sizeof text, " %.15e", time[i]);
        out << text;
        for (const auto& column : columns) {
            std::snprintf(text, sizeof text, "  %.15e", column[i]);
            out << text;
        }
        out << '\n';
    }
}

void write_instants(const std::string& path, const std::vector<Instant>& instants)
{
    std::ofstream out(path);
    char text[64];
    for (const auto& instant : instants) {
        std::snprintf(text, sizeof text, "%.15e %d\n", instant.time, instant.bit);
        out << text;
    }
}

void write_bits(const std::string& path, const std::vector<int>& bits)
{
    std::ofstream out(path);
    for (int bit : bits)
        out << bit << '\n';
}

struct ToolRun {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<std::string> lines;
    int figure_lines = 0;
};

ToolRun run_tool(const std::string& arguments)
{
    const std::string out = in_scratch("tool.out"), err = in_scratch("tool.err");
    const std::string command = "'" + tool + "' " + arguments + " >'" + out + "' 2>'" + err + "'";
    ToolRun run;
    const int status = std::system(command.c_str());
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::ifstream file(out);
    std::string line;
    while (std::getline(file, line)) {
        run.lines.push_back(line);
        std::istringstream stream(line);
        std::string name, equals, value;
        if (stream >> name >> equals >> value && equals == "=") {
            ++run.figure_lines;
            double number = 0.0;
            if (parse_number(value, number))
                run.figures[name] = number;
        }
    }
    std::ifstream messages(err);
    std::string first;
    std::getline(messages, first);
    if (run.status != 0)
        std::printf("      tool said: %s\n", first.c_str());
    return run;
}

double figure(const ToolRun& run, const std::string& name)
{
    const auto found = run.figures.find(name);
    return found == run.figures.end() ? std::nan("") : found->second;
}

void expect_tool_failure(const std::string& arguments, const std::string& what)
{
    const auto run = run_tool(arguments);
    expect(run.status != 0 && run.figure_lines == 0, what + " exits non-zero with no figures");
}

// -----------------------------------------------------------------------------
// Synthetic NRZ waveforms
// -----------------------------------------------------------------------------
// A piecewise-linear waveform from its corner points.
struct Corners {
    std::vector<double> time;
    std::vector<double> value;

    void add(double t, double v)
    {
        if (!time.empty() && t <= time.back())
            throw std::logic_error("corner points out of order");
        time.push_back(t);
        value.push_back(v);
    }
};

// Full-rate NRZ of level +-amplitude with ramps of rise centred on the bit
// boundaries, rising ramps delayed by skew. Bit i starts at origin + i ui.
Corners skewed_nrz(const std::vector<int>& bits, double origin, double ui, double rise, double skew, double amplitude)
{
    Corners wave;
    auto level = [&](int bit) { return bit ? amplitude : -amplitude; };
    wave.add(0.0, level(bits[0]));
    for (std::size_t i = 1; i < bits.size(); ++i) {
        if (bits[i] == bits[i - 1])
            continue;
        const double boundary = origin + static_cast<double>(i) * ui + (bits[i] ? skew : 0.0);
        wave.add(boundary - rise / 2, level(bits[i - 1]));
        wave.add(boundary + rise / 2, level(bits[i]));
    }
    wave.add(origin + static_cast<double>(bits.size() + 1) * ui, level(bits.back()));
    return wave;
}

// Slots of given levels joined by ramps of rise centred on the boundaries.
Corners slotted_levels(const std::vector<double>& levels, double origin, double ui, double rise)
{
    Corners wave;
    wave.add(0.0, levels[0]);
    for (std::size_t i = 1; i < levels.size(); ++i) {
        const double boundary = origin + static_cast<double>(i) * ui;
        wave.add(boundary - rise / 2, levels[i - 1]);
        wave.add(boundary + rise / 2, levels[i]);
    }
    wave.add(origin + static_cast<double>(levels.size() + 1) * ui, levels.back());
    return wave;
}

Trace trace_of(const Corners& wave) { return Trace(wave.time, wave.value, "synthetic"); }

// small fixed-seed generator for garbage levels
struct Lcg {
    unsigned long long state;
    unsigned next()
    {
        state = state * 6364136223846793005ULL + 1442695040888963407ULL;
        return static_cast<unsigned>(state >> 33);
    }
};

constexpr double ui = 80e-12;

// -----------------------------------------------------------------------------
// Eye
// -----------------------------------------------------------------------------
// Rising edges late by skew >= rise: the eye opens where the late rising ones
// leave -A, at skew - rise/2 into the bit, and closes where falling ones reach
// -A, rise/2 past its end. Height 2A, width (ui - skew + rise) / ui, centre
// (ui + skew) / 2 into the bit.
void test_eye_full_rate()
{
    section("eye: full-rate trapezoid NRZ, rise 12 ps, rising edges 20 ps late, A = 50 mV");
    const double rise = 12e-12, skew = 20e-12, amplitude = 0.05, origin = 200e-12, late = 25e-12;
    const auto bits = prbs7_bits(3, 160);
    const auto wave = skewed_nrz(bits, origin, ui, rise, skew, amplitude);

    std::vector<Instant> instants;
    for (std::size_t i = 2; i + 3 < bits.size(); ++i)
        instants.push_back({origin + (static_cast<double>(i) + 0.5) * ui + late, bits[i]});

    const auto eye = measure_eye(trace_of(wave), instants, ui, 0.5e-12);
    expect_near(eye.height, 2 * amplitude, 1e-9, "height is 2A");
    expect_near(eye.width_ui, (ui - skew + rise) / ui, 0.5e-12 / ui, "width is (ui - skew + rise) / ui = 0.9");
    expect_near(eye.centre, (ui + skew) / 2 - (ui / 2 + late), 0.5e-12, "centre sits 15 ps before the instants");
    expect_near(eye.height_at_zero, 2 * amplitude, 1e-9, "height at the instants is 2A (flat part)");

    // through the tool, differential from two columns
    std::vector<double> half_p, half_n;
    for (double v : wave.value) {
        half_p.push_back(0.47 + v / 2);
        half_n.push_back(0.47 - v / 2);
    }
    write_wave(in_scratch("eye_full.txt"), {"v(xslice.sum_e_p)", "v(xslice.sum_e_n)"}, wave.time, {half_p, half_n});
    write_instants(in_scratch("eye_full_instants.txt"), instants);
    const std::string base = "eye --wave '" + in_scratch("eye_full.txt") + "' --samples '" +
                             in_scratch("eye_full_instants.txt") + "' --ui 80e-12 --step 0.5e-12";
    auto run = run_tool(base + " --col 'V(XSLICE.SUM_E_P)' --neg 'v(xslice.sum_e_n)'");
    expect(run.status == 0, "tool eye runs (column names match whatever their case)");
    expect_near(figure(run, "height_mv"), 100.0, 1e-3, "tool height_mv");
    expect_near(figure(run, "width_ui"), 0.9, 0.00625, "tool width_ui");
    expect_near(figure(run, "centre_ps"), -15.0, 0.5, "tool centre_ps");
    expect_near(figure(run, "height_at_zero_mv"), 100.0, 1e-3, "tool height_at_zero_mv");
    int ones = 0;
    for (const auto& instant : instants)
        ones += instant.bit;
    expect_near(figure(run, "ones"), ones, 0, "tool counts the ones");
    expect_near(figure(run, "zeros"), static_cast<double>(instants.size()) - ones, 0, "tool counts the zeros");

    run = run_tool(base + " --col 'v(xslice.sum_e_n)' --neg 'v(xslice.sum_e_p)'");
    expect(run.status == 0 && figure(run, "height_mv") < 0 && figure(run, "width_ui") == 0,
           "swapped polarity gives a closed eye of width 0");
}

// Other-phase slots hold garbage from {-G, -G/3, G/3, G}, G = 1.5 A. A ramp
// from +-A toward -+G crosses the opposite ramp at A / (A + G) of its length,
// so the width is (ui - rise + 2 rise A / (A + G)) / ui = 0.95.
void test_eye_half_rate()
{
    section("eye: half-rate waveform, other phase garbage, eye folded on own bits 2 UI apart");
    const double rise = 20e-12, amplitude = 0.04, garbage = 1.5 * amplitude, origin = 160e-12;
    const auto own = prbs7_bits(9, 300);
    const double choices[] = {-garbage, -garbage / 3, garbage / 3, garbage};
    Lcg random{12345};

    std::vector<double> levels;
    std::vector<Instant> own_instants, all_instants;
    for (std::size_t m = 0; m < own.size(); ++m) {
        const double slot = static_cast<double>(levels.size());
        levels.push_back(own[m] ? amplitude : -amplitude);
        const double centre = origin + (slot + 0.5) * ui;
        if (m >= 2 && m + 2 < own.size()) {
            own_instants.push_back({centre, own[m]});
            all_instants.push_back({centre, own[m]});
        }
        const double junk = choices[random.next() % 4];
        levels.push_back(junk);
        if (m >= 2 && m + 2 < own.size())
            all_instants.push_back({centre + ui, junk > 0 ? 1 : 0});
    }
    const auto wave = slotted_levels(levels, origin, ui, rise);

    const auto eye = measure_eye(trace_of(wave), own_instants, ui, 0.25e-12);
    expect_near(eye.height, 2 * amplitude, 1e-9, "height is 2A despite the garbage");
    const double width = (ui - rise + 2 * rise * amplitude / (amplitude + garbage)) / ui;
    expect_near(eye.width_ui, width, 0.25e-12 / ui, "width is 0.95 UI");
    expect_near(eye.centre, 0.0, 0.25e-12, "centre on the instants");

    const auto mixed = measure_eye(trace_of(wave), all_instants, ui, 0.25e-12);
    expect(mixed.height < 0.6 * 2 * amplitude,
           "folding the other phase's slots in as well loses most of the eye (the failure this fold avoids)");
}

// Some ones sit at -0.2 A and some zeros at +0.1 A, so the best height is
// -0.3 A on the flat part of the bits and the eye has no width.
void test_eye_closed()
{
    section("eye: closed by ISI, height -0.3 A");
    const double amplitude = 0.05, origin = 100e-12;
    const auto bits = prbs7_bits(17, 200);
    std::vector<double> levels;
    int ones = 0, zeros = 0;
    for (int bit : bits) {
        if (bit)
            levels.push_back(++ones % 5 == 0 ? -0.2 * amplitude : amplitude);
        else
            levels.push_back(++zeros % 7 == 0 ? 0.1 * amplitude : -amplitude);
    }
    const auto wave = slotted_levels(levels, origin, ui, 10e-12);
    std::vector<Instant> instants;
    for (std::size_t i = 2; i + 3 < bits.size(); ++i)
        instants.push_back({origin + (static_cast<double>(i) + 0.5) * ui, bits[i]});
    const auto eye = measure_eye(trace_of(wave), instants, ui, 0.5e-12);
    expect_near(eye.height, -0.3 * amplitude, 1e-9, "height is -0.3 A");
    expect(eye.width_ui == 0.0, "width is 0 when closed");
}

void test_eye_failures()
{
    section("eye: inputs that must fail");
    const auto bits = prbs7_bits(3, 120);
    const auto wave = skewed_nrz(bits, 200e-12, ui, 12e-12, 20e-12, 0.05);
    const auto signal = trace_of(wave);
    std::vector<Instant> instants;
    for (std::size_t i = 2; i + 3 < bits.size(); ++i)
        instants.push_back({200e-12 + (static_cast<double>(i) + 0.5) * ui, bits[i]});

    auto late = instants;
    late.push_back({wave.time.back() - 0.5 * ui, 1});
    expect_error([&] { measure_eye(signal, late, ui, 0.5e-12); }, "an instant + ui past the waveform's end");
    auto early = instants;
    early.push_back({0.5 * ui, 0});
    expect_error([&] { measure_eye(signal, early, ui, 0.5e-12); }, "an instant - ui before the waveform's start");

    std::vector<Instant> few_ones;
    int ones = 0;
    for (const auto& instant : instants)
        if (!instant.bit || ones < 19) {
            few_ones.push_back(instant);
            ones += instant.bit;
        }
    expect(ones == 19, "case with 19 ones built");
    expect_error([&] { measure_eye(signal, few_ones, ui, 0.5e-12); }, "19 ones");
    expect_error([&] { measure_eye(signal, {}, ui, 0.5e-12); }, "no instants");

    // Runs of three ones and three zeros, read in the middle of each run,
    // leave the eye open across the whole +-1 UI window.
    std::vector<double> runs;
    std::vector<Instant> middles;
    for (std::size_t i = 0; i < 180; ++i) {
        const int bit = (i / 3) % 2 ? 1 : 0;
        runs.push_back(bit ? 0.05 : -0.05);
        if (i % 3 == 1 && i > 3 && i + 3 < 180)
            middles.push_back({(static_cast<double>(i) + 0.5) * ui, bit});
    }
    expect_error([&] { measure_eye(trace_of(slotted_levels(runs, 0.0, ui, 10e-12)), middles, ui, 0.5e-12); },
                 "an eye still open at both ends of the window");

    write_wave(in_scratch("eye_cut.txt"), {"v(sum)"},
               std::vector<double>(wave.time.begin(), wave.time.begin() + wave.time.size() * 9 / 10),
               {std::vector<double>(wave.value.begin(), wave.value.begin() + wave.value.size() * 9 / 10)});
    write_instants(in_scratch("eye_instants.txt"), instants);
    expect_tool_failure("eye --wave '" + in_scratch("eye_cut.txt") + "' --col 'v(sum)' --samples '" +
                            in_scratch("eye_instants.txt") + "' --ui 80e-12 --step 0.5e-12",
                        "eye on a waveform cut at 90 %");
    write_wave(in_scratch("eye_whole.txt"), {"v(sum)"}, wave.time, {wave.value});
    expect_tool_failure("eye --wave '" + in_scratch("eye_whole.txt") + "' --col 'v(sum)' --samples '" +
                            in_cases("samples_garbled.txt") + "' --ui 80e-12 --step 0.5e-12",
                        "eye with a garbled instants line");
    expect_tool_failure("eye --wave '" + in_scratch("eye_whole.txt") + "' --col 'v(other)' --samples '" +
                            in_scratch("eye_instants.txt") + "' --ui 80e-12 --step 0.5e-12",
                        "eye on a column that is not there");
    expect_tool_failure("eye --wave '" + in_scratch("eye_whole.txt") + "' --col 'v(sum)' --samples '" +
                            in_scratch("no_such_file.txt") + "' --ui 80e-12 --step 0.5e-12",
                        "eye with a missing instants file");
    expect_tool_failure("eye --wave '" + in_scratch("eye_whole.txt") + "' --col 'v(sum)' --samples '" +
                            in_scratch("eye_instants.txt") + "' --ui 80e-12",
                        "eye without --step");
    const auto run = run_tool("eye --wave '" + in_scratch("eye_whole.txt") + "' --col 'v(sum)' --samples '" +
                              in_scratch("eye_instants.txt") + "' --ui 80e-12 --step 0.5e-12");
    expect(run.status == 0 && std::fabs(figure(run, "height_mv") - 100.0) < 1e-3,
           "the same eye on the whole waveform passes (so the cut is what fails)");
}

// -----------------------------------------------------------------------------
// Worst of two
// -----------------------------------------------------------------------------
void test_worst()
{
    section("worst: unequal eyes in both orders");
    const EyeFigure tall_narrow{48.0, 0.42}, short_wide{31.0, 0.61};
    auto pick = worst(tall_narrow, short_wide);
    expect(pick.height == 31.0 && pick.width_ui == 0.42, "(tall, short) gives the lower height and the narrower width");
    pick = worst(short_wide, tall_narrow);
    expect(pick.height == 31.0 && pick.width_ui == 0.42, "(short, tall) gives the lower height and the narrower width");
    pick = worst(std::vector<EyeFigure>{{52.0, 0.5}, {-4.0, 0.0}, {20.0, 0.3}});
    expect(pick.height == -4.0 && pick.width_ui == 0.0, "a list gives its closed eye");
    pick = worst(std::vector<EyeFigure>{{20.0, 0.3}, {-4.0, 0.0}, {52.0, 0.5}});
    expect(pick.height == -4.0 && pick.width_ui == 0.0, "the reversed list gives the same eye");
    pick = worst(std::vector<EyeFigure>{{52.0, 0.35}, {20.0, 0.5}, {30.0, 0.45}});
    expect(pick.height == 20.0 && pick.width_ui == 0.35, "a list: lowest height and narrowest width from two eyes");
    pick = worst(std::vector<EyeFigure>{{30.0, 0.45}, {20.0, 0.5}, {52.0, 0.35}});
    expect(pick.height == 20.0 && pick.width_ui == 0.35, "the reversed list gives the same figures");
    expect_error([] { worst(std::vector<EyeFigure>{}); }, "an empty list");
    expect_error([] { worst(EyeFigure{31.0, 0.4}, EyeFigure{std::nan(""), 0.5}); }, "a NaN height");
    expect_error([] { worst(EyeFigure{31.0, std::nan("")}, EyeFigure{40.0, 0.5}); }, "a NaN width");

    auto run = run_tool("worst --height 48,31 --width 0.42,0.61");
    expect(run.status == 0 && figure(run, "height_mv") == 31.0 && figure(run, "width_ui") == 0.42,
           "tool worst, first order");
    run = run_tool("worst --height 31,48 --width 0.61,0.42");
    expect(run.status == 0 && figure(run, "height_mv") == 31.0 && figure(run, "width_ui") == 0.42,
           "tool worst, second order");
    expect_tool_failure("worst --height 31,48 --width 0.61", "worst with unequal list lengths");
    expect_tool_failure("worst --height 31,nan --width 0.61,0.4", "worst with a NaN height");
}

// -----------------------------------------------------------------------------
// PRBS7
// -----------------------------------------------------------------------------
void test_prbs()
{
    section("prbs: PRBS7, x^7 + x^6 + 1");
    const std::vector<int> first = {0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1};
    const auto bits = prbs7_bits(1, 3 * 127);
    expect(std::vector<int>(bits.begin(), bits.begin() + 14) == first,
           "seed 1 starts 0 0 0 0 0 1 1 0 0 0 0 1 0 1 (worked by hand from the state)");

    bool recurrence = true;
    for (std::size_t n = 7; n < bits.size(); ++n)
        recurrence = recurrence && bits[n] == (bits[n - 6] ^ bits[n - 7]);
    expect(recurrence, "every bit is b[n-6] xor b[n-7]");

    bool periodic = true;
    for (std::size_t n = 127; n < bits.size(); ++n)
        periodic = periodic && bits[n] == bits[n - 127];
    int shortest = 127;
    for (int period = 126; period >= 1; --period) {
        bool repeats = true;
        for (std::size_t n = static_cast<std::size_t>(period); n < 254 && repeats; ++n)
            repeats = bits[n] == bits[n - period];
        if (repeats)
            shortest = period;
    }
    expect(periodic && shortest == 127, "period is exactly 127");

    int ones = 0, run = 0, longest_ones = 0, longest_zeros = 0;
    for (std::size_t n = 0; n < 127 + 20; ++n) {
        run = (n > 0 && bits[n] == bits[n - 1]) ? run + 1 : 1;
        (bits[n] ? longest_ones : longest_zeros) = std::max(bits[n] ? longest_ones : longest_zeros, run);
        if (n < 127)
            ones += bits[n];
    }
    expect(ones == 64, "64 ones per period");
    expect(longest_ones == 7 && longest_zeros == 6, "longest runs are 7 ones and 6 zeros");

    bool every_seed = true;
    for (int seed = 1; seed <= 127; ++seed) {
        const auto again = prbs7_bits(seed, 254);
        for (std::size_t n = 127; n < again.size(); ++n)
            every_seed = every_seed && again[n] == again[n - 127];
    }
    expect(every_seed, "every seed 1..127 repeats after 127");
    expect_error([] { Prbs7 bad(0); }, "seed 0");
    expect_error([] { Prbs7 bad(128); }, "seed 128");
}

double pwl_at(const std::vector<std::pair<double, double>>& points, double t)
{
    if (t <= points.front().first)
        return points.front().second;
    for (std::size_t i = 1; i < points.size(); ++i)
        if (t <= points[i].first) {
            const auto& [t0, v0] = points[i - 1];
            const auto& [t1, v1] = points[i];
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        }
    return points.back().second;
}

std::map<std::string, std::vector<std::pair<double, double>>> read_pwl_deck(const std::string& path,
                                                                           std::string& problem)
{
    std::map<std::string, std::vector<std::pair<double, double>>> sources;
    std::ifstream file(path);
    std::string line, current;
    std::vector<double> numbers;
    while (std::getline(file, line)) {
        const auto tokens = split_blanks(line);
        if (tokens.empty())
            continue;
        if (tokens[0] != "+") {
            if (tokens.size() != 4 || tokens[2] != "0" || tokens[3] != "pwl(")
                problem = "unexpected line '" + line + "'";
            current = tokens[0] + " " + tokens[1];
            numbers.clear();
            continue;
        }
        if (tokens.size() == 2 && tokens[1] == ")") {
            if (numbers.size() % 2)
                problem = "odd number of PWL values";
            for (std::size_t i = 0; i + 1 < numbers.size(); i += 2)
                sources[current].emplace_back(numbers[i], numbers[i + 1]);
            continue;
        }
        for (std::size_t i = 1; i < tokens.size(); ++i) {
            double value = 0.0;
            if (!parse_number(tokens[i], value))
                problem = "bad number '" + tokens[i] + "'";
            numbers.push_back(value);
        }
    }
    return sources;
}

void test_prbs_tool()
{
    section("prbs: transmitter PWL sources");
    const double lead = 1e-9, edge = 33.3e-12, amp = 0.225, cm = 0.35;
    const int count = 300;
    const auto run = run_tool("prbs --seed 5 --bits 300 --ui 80e-12 --edge 33.3e-12 --lead 1e-9 --amp 0.225 --cm 0.35"
                              " --node-p txs_p --node-n txs_n --deck '" + in_scratch("tx_pwl.inc") +
                              "' --bits-out '" + in_scratch("sent.txt") + "'");
    expect(run.status == 0 && figure(run, "bits") == count && run.lines.size() == 1, "prints bits = 300 and nothing else");

    const auto bits = read_bits(in_scratch("sent.txt"));
    expect(bits == prbs7_bits(5, count), "bit listing matches the generator from seed 5");

    std::string problem;
    const auto sources = read_pwl_deck(in_scratch("tx_pwl.inc"), problem);
    expect(problem.empty(), "deck parses as two PWL sources" + (problem.empty() ? "" : ": " + problem));
    const auto p = sources.find("Vtx_p txs_p"), n = sources.find("Vtx_n txs_n");
    expect(p != sources.end() && n != sources.end() && sources.size() == 2, "sources Vtx_p on txs_p and Vtx_n on txs_n");
    if (p == sources.end() || n == sources.end())
        return;

    bool increasing = true;
    for (const auto* side : {&p->second, &n->second})
        for (std::size_t i = 1; i < side->size(); ++i)
            increasing = increasing && (*side)[i].first > (*side)[i - 1].first;
    expect(increasing, "PWL times strictly increase");

    bool rest = true, levels = true, balanced = true;
    for (double t = 0.0; t <= lead; t += lead / 50)
        rest = rest && std::fabs(pwl_at(p->second, t) - cm) < 1e-12 && std::fabs(pwl_at(n->second, t) - cm) < 1e-12;
    for (int i = 0; i < count; ++i) {
        const double settled = lead + i * ui + 0.6 * ui;
        const double want = bits[i] ? amp : -amp;
        levels = levels && std::fabs(pwl_at(p->second, settled) - cm - want) < 1e-9 &&
                 std::fabs(pwl_at(n->second, settled) - cm + want) < 1e-9;
        for (double f : {0.1, 0.3, 0.5, 0.9})
            balanced = balanced && std::fabs(pwl_at(p->second, lead + (i + f) * ui) +
                                             pwl_at(n->second, lead + (i + f) * ui) - 2 * cm) < 1e-9;
    }
    expect(rest, "both sides at cm before the first bit");
    expect(levels, "p at cm + amp for a one and cm - amp for a zero, n opposite, after each ramp");
    expect(balanced, "p + n = 2 cm throughout");

    bool ramps = true;
    for (int i = 1; i < count; ++i)
        if (bits[i] != bits[i - 1]) {
            const double middle = pwl_at(p->second, lead + i * ui + edge / 2) - cm;
            const double start = pwl_at(p->second, lead + i * ui) - cm;
            ramps = ramps && std::fabs(middle) < 1e-9 && std::fabs(start - (bits[i - 1] ? amp : -amp)) < 1e-9;
        }
    const double first_middle = pwl_at(p->second, lead + edge / 2) - cm;
    expect(ramps, "each transition ramps over the edge from the bit boundary");
    expect(std::fabs(first_middle - (bits[0] ? amp : -amp) / 2) < 1e-9, "the first ramp starts from cm");

    // The behavioural form holds the same points as pwl(time, ...), its
    // values separated by commas: with the commas taken out and the PWL
    // header in place of its own it reads back as the same two sources.
    const auto expression = run_tool("prbs --seed 5 --bits 300 --ui 80e-12 --edge 33.3e-12 --lead 1e-9 --amp 0.225"
                                     " --cm 0.35 --node-p txs_p --node-n txs_n --source expression --deck '" +
                                     in_scratch("tx_expr.inc") + "' --bits-out '" + in_scratch("sent_expr.txt") + "'");
    expect(expression.status == 0 && figure(expression, "bits") == count, "prbs --source expression runs");
    {
        std::ifstream in(in_scratch("tx_expr.inc"));
        std::ofstream out(in_scratch("tx_expr_as_pwl.inc"));
        const std::string header = " 0 v = pwl(time,";
        std::string line;
        int headers = 0;
        std::size_t values = 0, commas = 0;
        while (std::getline(in, line)) {
            const auto at = line.find(header);
            if (line.rfind("Btx_", 0) == 0 && at != std::string::npos && at + header.size() == line.size()) {
                out << 'V' << line.substr(1, at - 1) << " 0 pwl(\n";
                ++headers;
                continue;
            }
            commas += static_cast<std::size_t>(std::count(line.begin(), line.end(), ','));
            line.erase(std::remove(line.begin(), line.end(), ','), line.end());
            if (line != "+ )")
                values += split_blanks(line).size() - 1;
            out << line << '\n';
        }
        expect(headers == 2, "behavioural sources Btx_p and Btx_n of pwl(time, ...)");
        // one comma between each two values of a source
        expect(values > 0 && commas + 2 == values, "values of the behavioural sources separated by commas");
    }
    std::string expression_problem;
    const auto expression_sources = read_pwl_deck(in_scratch("tx_expr_as_pwl.inc"), expression_problem);
    expect(expression_problem.empty() && expression_sources == sources,
           "the behavioural sources hold the same points as the PWL sources");
    expect_tool_failure("prbs --seed 5 --bits 10 --ui 80e-12 --edge 20e-12 --lead 1e-9 --amp 0.2 --cm 0.35 --node-p a"
                        " --node-n b --source spline --deck '" + in_scratch("bad.inc") + "' --bits-out '" +
                        in_scratch("bad.txt") + "'",
                        "prbs with an unknown source form");

    expect_tool_failure("prbs --seed 0 --bits 10 --ui 80e-12 --edge 20e-12 --lead 1e-9 --amp 0.2 --cm 0.35 --node-p a"
                        " --node-n b --deck '" + in_scratch("bad.inc") + "' --bits-out '" + in_scratch("bad.txt") + "'",
                        "prbs with seed 0");
    expect_tool_failure("prbs --seed 3 --bits 10 --ui 80e-12 --edge 90e-12 --lead 1e-9 --amp 0.2 --cm 0.35 --node-p a"
                        " --node-n b --deck '" + in_scratch("bad.inc") + "' --bits-out '" + in_scratch("bad.txt") + "'",
                        "prbs with an edge longer than the UI");
}

// -----------------------------------------------------------------------------
// Pulse fit
// -----------------------------------------------------------------------------
// A channel whose single-bit response p(t) is linear between knots every
// ui / 2. At phase tau the cursors are h_j = p(j ui + tau) exactly.
const std::vector<double> knots = {
    0.0, 0.002, 0.005, -0.005, -0.020, 0.090, 0.200, 0.150, 0.080, 0.055,
    0.030, 0.020, 0.010, 0.006, 0.004, 0.002, 0.0, 0.0, 0.0, 0.0};

double channel_pulse(double t)
{
    const double x = t / (ui / 2);
    if (x <= 0.0 || x >= static_cast<double>(knots.size() - 1))
        return 0.0;
    const std::size_t i = static_cast<std::size_t>(x);
    const double f = x - static_cast<double>(i);
    return knots[i] + f * (knots[i + 1] - knots[i]);
}

Corners channel_output(const std::vector<int>& bits, double lead, double offset)
{
    Corners wave;
    const double span = static_cast<double>(knots.size()) * ui / 2;
    const int points = static_cast<int>(2 * bits.size()) + 40 + static_cast<int>(2 * lead / ui);
    for (int m = 0; m <= points; ++m) {
        const double t = m * ui / 2;
        double v = offset;
        for (std::size_t i = 0; i < bits.size(); ++i) {
            const double age = t - lead - static_cast<double>(i) * ui;
            if (age > 0.0 && age < span)
                v += (2.0 * bits[i] - 1.0) * channel_pulse(age);
        }
        wave.add(t, v);
    }
    return wave;
}

void test_pulse()
{
    section("pulse: cursors of a synthetic FIR channel, offset 7 mV");
    const double lead = 400e-12, offset = 0.007;
    const auto bits = prbs7_bits(5, 300);
    const auto wave = channel_output(bits, lead, offset);
    const auto signal = trace_of(wave);

    // Margins on the 20 ps grid: tau 0 166 mV, 20 ps 129, 40 ps 52, 60 ps 111.5.
    PulseWindow window;
    window.lead = lead;
    window.ui = ui;
    window.from = lead + 11.5 * ui;
    window.to = lead + 290.1 * ui;
    window.step = ui / 4;
    window.taps = 10;
    const auto fit = fit_pulse(signal, bits, window);
    expect(fit.main_index == 3, "main cursor at index 3");
    expect_near(fit.tau, 0.0, 1e-15, "best phase at tau 0");
    expect_near(fit.at(3), 0.200, 1e-9, "h0 200 mV");
    expect_near(fit.at(2), -0.020, 1e-9, "h-1 -20 mV, sign kept");
    expect_near(fit.at(4), 0.080, 1e-9, "h1 80 mV");
    expect_near(fit.at(5), 0.030, 1e-9, "h2 30 mV");
    expect_near(fit.at(6), 0.010, 1e-9, "h3 10 mV");
    expect_near(fit.margin, 0.166, 1e-9, "margin 200 - 20 - 10 - 4 = 166 mV");
    expect_near(fit.offset, offset, 1e-9, "offset 7 mV");
    expect_near(fit.fit_rms, 0.0, 1e-9, "fit residual 0");
    expect(fit.samples == 279, "279 samples (bits 12 to 290)");

    // Shifting the first bit by half a bit puts the half-bit cursors at tau 0.
    window.lead = lead - ui / 2;
    window.step = ui;
    const auto half = fit_pulse(signal, bits, window);
    expect(half.main_index == 4 && std::fabs(half.at(4) - 0.150) < 1e-9 && std::fabs(half.at(3) - 0.090) < 1e-9,
           "half a bit later the cursors are p((j + 1/2) ui): main 150 mV, precursor 90 mV");

    write_wave(in_scratch("pulse.txt"), {"v(sum_e_p)", "v(sum_e_n)"}, wave.time,
               {wave.value, std::vector<double>(wave.value.size(), 0.0)});
    write_bits(in_scratch("pulse_bits.txt"), bits);
    const std::string base = "pulse --wave '" + in_scratch("pulse.txt") + "' --col 'v(sum_e_p)' --neg 'v(sum_e_n)'"
                             " --bits '" + in_scratch("pulse_bits.txt") + "' --lead 400e-12 --ui 80e-12 --taps 10";
    const auto run = run_tool(base + " --from 1.32e-9 --to 23.608e-9 --step 20e-12");
    expect(run.status == 0, "tool pulse runs");
    expect(figure(run, "main_index") == 3 && std::fabs(figure(run, "tau_ps")) < 1e-6, "tool main_index 3 at tau_ps 0");
    expect_near(figure(run, "h0_mv"), 200, 1e-4, "tool h0_mv");
    expect_near(figure(run, "hm1_mv"), -20, 1e-4, "tool hm1_mv");
    expect_near(figure(run, "h1_mv"), 80, 1e-4, "tool h1_mv");
    expect_near(figure(run, "h2_mv"), 30, 1e-4, "tool h2_mv");
    expect_near(figure(run, "h3_mv"), 10, 1e-4, "tool h3_mv");
    expect_near(figure(run, "margin_mv"), 166, 1e-4, "tool margin_mv");
    expect_near(figure(run, "offset_mv"), 7, 1e-4, "tool offset_mv");
    expect_near(figure(run, "fit_rms_mv"), 0, 1e-4, "tool fit_rms_mv");
    expect(figure(run, "samples") == 279, "tool samples");

    expect_tool_failure(base + " --from 1.32e-9 --to 4.328e-9 --step 20e-12", "pulse with 38 bits for 10 taps");
    expect_tool_failure(base + " --from 1.32e-9 --to 40e-9 --step 20e-12", "pulse window past the waveform's end");
    expect_tool_failure("pulse --wave '" + in_cases("garbled_nan.txt") + "' --col 'v(a)' --bits '" +
                            in_scratch("pulse_bits.txt") + "' --lead 0 --ui 1e-12 --from 0 --to 3e-12 --taps 4 --step 1e-13",
                        "pulse on a waveform with a NaN");
    expect_tool_failure("pulse --wave '" + in_scratch("pulse.txt") + "' --col 'v(sum_e_p)' --bits '" +
                            in_cases("bits_garbled.txt") + "' --lead 400e-12 --ui 80e-12 --taps 10"
                            " --from 1.32e-9 --to 23.608e-9 --step 20e-12",
                        "pulse with a garbled bits file");
}

// -----------------------------------------------------------------------------
// Bit check
// -----------------------------------------------------------------------------
// Demux words launched on the clock's falling edge and read on its rising
// edge. Received bit r is sent bit r - latency, garbage before that.
struct WordBench {
    std::vector<std::string> names;
    Corners clock;
    std::vector<std::vector<double>> columns;
};

WordBench make_words(const std::vector<int>& sent, std::size_t latency, const std::vector<std::size_t>& flips)
{
    const double period = 640e-12, first_rise = 300e-12, ramp = 20e-12, high = 0.7;
    const std::size_t words = (sent.size() + latency + 7) / 8 + 1;
    Lcg random{99};
    std::vector<int> stream(words * 8);
    for (std::size_t r = 0; r < stream.size(); ++r)
        stream[r] = (r >= latency && r - latency < sent.size()) ? sent[r - latency] : static_cast<int>(random.next() & 1);
    for (std::size_t r : flips)
        stream[r] ^= 1;

    // corner times: ramps around every rising and falling clock edge
    std::vector<double> time = {0.0};
    for (std::size_t w = 0; w < words; ++w) {
        const double rise = first_rise + static_cast<double>(w) * period;
        for (double edge : {rise - period / 2, rise})
            if (edge - ramp / 2 > time.back()) {
                time.push_back(edge - ramp / 2);
                time.push_back(edge + ramp / 2);
            }
    }
    time.push_back(first_rise + static_cast<double>(words) * period - period / 4);

    auto clock_at = [&](double t) {
        const double phase = std::fmod(t - first_rise + 4 * period, period);
        if (phase < ramp / 2) return high * (0.5 + phase / ramp);
        if (phase < period / 2 - ramp / 2) return high;
        if (phase < period / 2 + ramp / 2) return high * (0.5 - (phase - period / 2) / ramp);
        if (phase < period - ramp / 2) return 0.0;
        return high * (phase - period + ramp / 2) / ramp;
    };
    // word w is driven from the falling edge before rising edge w
    auto bit_at = [&](std::size_t column, double t) {
        const double since = t - (first_rise - period / 2);
        auto level = [&](long w) {
            if (w < 0) return 0.0;
            if (static_cast<std::size_t>(w) >= words) w = static_cast<long>(words) - 1;
            return stream[static_cast<std::size_t>(w) * 8 + column] ? high : 0.0;
        };
        const long w = static_cast<long>(std::floor((since + ramp / 2) / period));
        const double into = since - static_cast<double>(w) * period;
        if (into < ramp / 2)
            return level(w - 1) + (level(w) - level(w - 1)) * (into + ramp / 2) / ramp;
        return level(w);
    };

    WordBench bench;
    bench.names = {"v(ck4_out)"};
    for (const auto& t : time)
        bench.clock.add(t, clock_at(t));
    bench.columns.push_back(bench.clock.value);
    for (std::size_t c = 0; c < 8; ++c) {
        bench.names.push_back("v(q_" + std::to_string(c) + ")");
        std::vector<double> column;
        for (const auto& t : time)
            column.push_back(bit_at(c, t));
        bench.columns.push_back(column);
    }
    return bench;
}

void test_check()
{
    section("check: planted latency 13 bits and 3 errors, 400 bits sent, 3 words skipped");
    const auto sent = prbs7_bits(11, 400);
    const auto bench = make_words(sent, 13, {100, 101, 250});
    write_wave(in_scratch("words.txt"), bench.names, bench.clock.time, bench.columns);
    write_bits(in_scratch("words_sent.txt"), sent);

    const std::string data = "'v(q_0),v(q_1),v(q_2),v(q_3),v(q_4),v(q_5),v(q_6),v(q_7)'";
    const std::string tail = " --vth 0.35 --sent '" + in_scratch("words_sent.txt") + "' --skip 3 --latency-max 60";
    auto run = run_tool("check --wave '" + in_scratch("words.txt") + "' --clock 'v(ck4_out)' --data " + data + tail);
    expect(run.status == 0, "tool check runs");
    expect(figure(run, "errors") == 3, "3 errors found");
    expect(figure(run, "latency_bits") == 13, "latency 13 bits");
    expect(figure(run, "bits") == 389, "389 bits compared (received bits 24 to 412)");
    expect(figure(run, "words") == 50, "50 words after the 3 skipped");
    expect(figure(run, "bits_expected") == 355, "bits_expected 400 - 13 - 24 - 8 = 355");

    run = run_tool("check --wave '" + in_scratch("words.txt") + "' --clock 'v(ck4_out)' --data "
                   "'v(q_7),v(q_6),v(q_5),v(q_4),v(q_3),v(q_2),v(q_1),v(q_0)'" + tail);
    expect(run.status == 0 && figure(run, "errors") > 50, "the data columns in reverse order give many errors");

    // cut at 60 %
    const std::size_t keep = bench.clock.time.size() * 6 / 10;
    std::vector<std::vector<double>> cut;
    for (const auto& column : bench.columns)
        cut.emplace_back(column.begin(), column.begin() + keep);
    write_wave(in_scratch("words_cut.txt"), bench.names,
               std::vector<double>(bench.clock.time.begin(), bench.clock.time.begin() + keep), cut);
    expect_tool_failure("check --wave '" + in_scratch("words_cut.txt") + "' --clock 'v(ck4_out)' --data " + data + tail,
                        "check on a run cut at 60 %");

    // three clock edges
    const auto short_bench = make_words(std::vector<int>(sent.begin(), sent.begin() + 10), 0, {});
    write_wave(in_scratch("words_three.txt"), short_bench.names, short_bench.clock.time, short_bench.columns);
    expect_tool_failure("check --wave '" + in_scratch("words_three.txt") + "' --clock 'v(ck4_out)' --data " + data +
                            " --vth 0.35 --sent '" + in_scratch("words_sent.txt") + "' --skip 0 --latency-max 10",
                        "check with 3 clock edges");
    expect_tool_failure("check --wave '" + in_scratch("words.txt") + "' --clock 'v(ck4_out)' --data " + data +
                            " --vth 0.35 --sent '" + in_cases("bits_garbled.txt") + "' --skip 3 --latency-max 60",
                        "check with a garbled sent-bits file");
    expect_tool_failure("check --wave '" + in_cases("garbled_text.txt") + "' --clock 'v(a)' --data 'v(b)'"
                        " --vth 0.15 --sent '" + in_scratch("words_sent.txt") + "' --skip 0 --latency-max 10",
                        "check on a garbled waveform");
}

// -----------------------------------------------------------------------------
// Energy, sample and mean
// -----------------------------------------------------------------------------
// 2 mA steady over 10 ns at 0.7 V is 14 pJ. A ramp from 0 to 1 mA over 12 ns
// carries 4.583 pC between 0.5 and 10.5 ns, 3.208 pJ at 0.7 V.
void test_energy()
{
    section("energy: steady 2 mA and a 0 to 1 mA ramp at 0.7 V, window between file points, 125 bits");
    std::vector<double> time, steady, ramp, wrong;
    for (int i = 0; i <= 12; ++i) {
        time.push_back(i * 1e-9);
        steady.push_back(-2e-3);
        ramp.push_back(-1e-3 * i / 12.0);
        wrong.push_back(+1e-3);
    }
    write_wave(in_scratch("supply.txt"), {"i(vdd_ctle)", "i(vdd_pga)", "i(vdd_bad)"}, time, {steady, ramp, wrong});

    const Trace steady_trace(time, steady, "steady");
    expect_near(supplied_energy(steady_trace, 0.7, 0.5e-9, 10.5e-9), 14e-12, 1e-18, "library: 14 pJ");

    const std::string window = "energy --wave '" + in_scratch("supply.txt") + "' --vdd 0.7 --from 0.5e-9 --to 10.5e-9";
    const std::string base = window + " --bits 125";
    const auto run = run_tool(base + " --cols 'i(vdd_ctle),i(vdd_pga)' --names ctle,pga");
    expect(run.status == 0, "tool energy runs");
    expect_near(figure(run, "energy_ctle_pj_per_bit"), 14.0 / 125, 1e-6, "ctle 0.112 pJ/bit");
    expect_near(figure(run, "energy_pga_pj_per_bit"), 0.7 * 4.583333333 / 125, 1e-6, "pga 0.02567 pJ/bit");
    expect_near(figure(run, "energy_pj_per_bit"), (14.0 + 0.7 * 4.583333333) / 125, 1e-6, "sum 0.1377 pJ/bit");
    expect(run.figure_lines == 3, "three figures printed");

    expect_tool_failure(base + " --cols 'i(vdd_ctle),i(vdd_bad)' --names ctle,bad", "energy of a source absorbing current");
    expect_tool_failure(base + " --cols 'i(vdd_ctle),i(vdd_pga)' --names ctle", "energy with fewer names than columns");
    expect_tool_failure("energy --wave '" + in_scratch("supply.txt") + "' --vdd 0.7 --from 0.5e-9 --to 13e-9 --bits 125"
                        " --cols 'i(vdd_ctle)' --names ctle", "energy window past the waveform's end");
    expect_tool_failure(window + " --cols 'i(vdd_ctle)' --names ctle --bits 0", "energy over 0 bits");
    expect_tool_failure("energy --wave '" + in_scratch("supply.txt") + "' --vdd 0.7 --from 3.2e-9 --to 3.8e-9 --bits 7"
                        " --cols 'i(vdd_ctle)' --names ctle", "energy over a window with no file point inside");

    section("sample and mean");
    {
        std::ofstream times(in_scratch("times.txt"));
        times << "6e-9 17\n2.5e-9 18\n";
    }
    auto sampled = run_tool("sample --wave '" + in_scratch("supply.txt") + "' --col 'i(vdd_pga)' --times '" +
                            in_scratch("times.txt") + "'");
    bool values = sampled.status == 0 && sampled.lines.size() == 2 && sampled.figure_lines == 0;
    if (values) {
        const auto first = split_blanks(sampled.lines[0]), second = split_blanks(sampled.lines[1]);
        double a = 0.0, b = 0.0;
        values = first.size() == 4 && first[0] == "sample" && first[2] == "17" && parse_number(first[3], a) &&
                 std::fabs(a + 0.5e-3) < 1e-12 && second.size() == 4 && second[2] == "18" &&
                 parse_number(second[3], b) && std::fabs(b + 1e-3 * 2.5 / 12) < 1e-12;
    }
    expect(values, "sample prints 'sample time label value' at the ramp's known values");
    const auto mean = run_tool("mean --wave '" + in_scratch("supply.txt") + "' --col 'i(vdd_ctle)' --neg 'i(vdd_pga)'"
                               " --from 0 --to 12e-9");
    expect_near(figure(mean, "mean"), -2e-3 + 0.5e-3, 1e-12, "mean of steady minus ramp is -1.5 mA");
    {
        std::ofstream times(in_scratch("times_late.txt"));
        times << "6e-9 1\n13e-9 2\n";
    }
    expect_tool_failure("sample --wave '" + in_scratch("supply.txt") + "' --col 'i(vdd_pga)' --times '" +
                            in_scratch("times_late.txt") + "'",
                        "sample past the waveform's end");
}

// -----------------------------------------------------------------------------
// Crossing
// -----------------------------------------------------------------------------
// a - b in ps and V: 0 0, 10 1, 20 0, 30 1, 40 0.3, 50 1, 60 0.3, 70 0.3,
// 80 0, 90 0. Through 0.3 V it rises at 3 and 23 ps and falls at 17 and
// 60 ps. It only touches 0.3 V at 40 ps, and the fall at 60 ps is timed where
// it reaches the level, not where it leaves it at 70 ps. Cases that sit
// exactly on the level read the difference from its own column, because
// 0.65 - 0.35 is not exactly 0.3 in binary.
void test_crossing()
{
    section("crossing: triangle through 0.3 V with a touch and a flat stretch on the level");
    const std::vector<double> time = {0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12, 70e-12, 80e-12, 90e-12};
    const std::vector<double> difference = {0, 1, 0, 1, 0.3, 1, 0.3, 0.3, 0, 0};
    std::vector<double> side_p, side_n;
    for (double v : difference) {
        side_p.push_back(0.5 + v / 2);
        side_n.push_back(0.5 - v / 2);
    }
    write_wave(in_scratch("cross.txt"), {"v(out_p)", "v(out_n)", "v(out)"}, time, {side_p, side_n, difference});

    const Trace trace(time, difference, "triangle");
    const auto first = trace.first_crossing(0.3, 0.0, Direction::either);
    expect(first && std::fabs(*first - 3e-12) < 1e-24, "library: first crossing at 3 ps");
    expect(!trace.first_crossing(0.3, 25e-12, Direction::rising), "library: no rising crossing after 25 ps");

    const std::string base = "crossing --wave '" + in_scratch("cross.txt") + "' --col 'v(out_p)' --neg 'v(out_n)'";
    const std::string exact = "crossing --wave '" + in_scratch("cross.txt") + "' --col 'v(out)'";
    struct Case {
        std::string command;
        std::string options;
        double want;
        std::string what;
    };
    const std::vector<Case> found = {
        {base, " --level 0.3 --after 0", 3e-12, "either direction after 0 finds the rise at 3 ps (the default)"},
        {base, " --level 0.3 --after 5e-12 --direction rising", 23e-12, "rising after 5 ps is at 23 ps"},
        {base, " --level 0.3 --after 5e-12 --direction falling", 17e-12, "falling after 5 ps is at 17 ps"},
        {base, " --level 0.3 --after 5e-12 --direction either", 17e-12, "either after 5 ps is the fall at 17 ps"},
        {base, " --level 0.75 --after 0", 7.5e-12, "through 0.75 V at 7.5 ps"},
        {exact, " --level 0.3 --after 40e-12", 60e-12, "on the level at the start time, the next passage is at 60 ps"},
        {exact, " --level 0.3 --after 20e-12 --direction falling", 60e-12,
         "the touch at 40 ps is skipped, the fall is at 60 ps"},
        {exact, " --level 0.3 --after 24e-12", 60e-12, "either after 24 ps is the fall at 60 ps"},
    };
    for (const auto& c : found) {
        const auto run = run_tool(c.command + c.options);
        expect(run.status == 0 && run.figure_lines == 1, "tool crossing runs and prints one figure");
        expect_near(figure(run, "time"), c.want, 1e-20, c.what);
    }
    const auto swapped = run_tool("crossing --wave '" + in_scratch("cross.txt") +
                                  "' --col 'v(out_n)' --neg 'v(out_p)' --level -0.3 --after 5e-12 --direction rising");
    expect_near(figure(swapped, "time"), 17e-12, 1e-20, "the inverted signal rises through -0.3 V at 17 ps");

    expect_tool_failure(base + " --level 0.3 --after 25e-12 --direction rising", "crossing with none left");
    expect_tool_failure(base + " --level -0.1 --after 0", "crossing of a level never reached");
    expect_tool_failure(base + " --level 0.3 --after 95e-12", "crossing starting past the waveform's end");
    expect_tool_failure(base + " --level 0.3 --after -5e-12", "crossing starting before the waveform's start");
    expect_tool_failure(base + " --level 0.3 --after 0 --direction upward", "crossing with an unknown direction");
    expect_tool_failure(base + " --level nan --after 0", "crossing with a NaN level");
    expect_tool_failure(base + " --after 0", "crossing without --level");

    write_wave(in_scratch("cross_cut.txt"), {"v(out_p)", "v(out_n)"},
               std::vector<double>(time.begin(), time.begin() + 6),
               {std::vector<double>(side_p.begin(), side_p.begin() + 6),
                std::vector<double>(side_n.begin(), side_n.begin() + 6)});
    expect_tool_failure("crossing --wave '" + in_scratch("cross_cut.txt") + "' --col 'v(out_p)' --neg 'v(out_n)'"
                        " --level 0.3 --after 20e-12 --direction falling",
                        "crossing on a waveform cut at 50 ps, before the fall");
    expect_tool_failure("crossing --wave '" + in_cases("garbled_nan.txt") + "' --col 'v(a)' --level 0.15 --after 0",
                        "crossing on a waveform with a NaN");
    expect_tool_failure("crossing --wave '" + in_cases("cut_row.txt") + "' --col 'v(a)' --level 0.115 --after 0",
                        "crossing on a waveform with a cut row");
    expect_tool_failure("crossing --wave '" + in_scratch("no_such_wave.txt") + "' --col 'v(a)' --level 0 --after 0",
                        "crossing on a missing waveform");
}

// -----------------------------------------------------------------------------
// DFE eye prediction
// -----------------------------------------------------------------------------
// Slot k holds h0 a_k + h1 a_{k-1} + h2 a_{k-2} with a = 2b - 1, so the
// single-bit response is h0, h1, h2 on flat slots joined by linear ramps.
std::vector<double> dfe_channel(const std::vector<int>& bits, double h0, double h1, double h2)
{
    std::vector<double> levels;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        double v = h0 * (2 * bits[k] - 1);
        if (k >= 1)
            v += h1 * (2 * bits[k - 1] - 1);
        if (k >= 2)
            v += h2 * (2 * bits[k - 2] - 1);
        levels.push_back(v);
    }
    return levels;
}

// every bit from first to last - 1 at its slot centre
std::vector<Instant> slot_centres(const std::vector<int>& bits, double origin, std::size_t first, std::size_t last)
{
    std::vector<Instant> instants;
    for (std::size_t k = first; k < last; ++k)
        instants.push_back({origin + (static_cast<double>(k) + 0.5) * ui, bits[k]});
    return instants;
}

const double dfe_step = 0.5e-12;
const double dfe_origin = 160e-12;

std::string dfe_command(const std::string& wave, const std::string& samples, const std::string& rest)
{
    return "dfe-eye --wave '" + in_scratch(wave) + "' --samples '" + in_scratch(samples) +
           "' --ui 80e-12 --step 0.5e-12 " + rest;
}

// h0 100 mV, h1 70 mV, h2 55 mV, ramps of 16 ps, instants at the slot
// centres. Taps off, the flat part gives 2 (h0 - h1 - h2) = -50 mV. With both
// taps, the eye is 2 h0 high and opens at the boundary before the bit, where
// the ramp crosses zero. It closes where the own tap takes the new bit at
// fb = 30.25 ps after the instant: the grid point at 30 ps is still 200 mV
// and the one at 30.5 ps is 2 (h0 - 2 h2) = -20 mV, so the closing lies at
// c = 30 + 0.5 x 200 / 220 ps. The residual centre at shift P is
// (c - 40 ps - P) / 2, so P tends to P* = c - 40 ps, each move halving the
// rest, and it stops after four moves, the first residual below 0.5 ps.
void test_dfe_taps()
{
    section("dfe-eye: h1 70 mV, h2 55 mV on h0 100 mV, taps-off eye closed, feedback 30.25 ps");
    const double h0 = 0.100, h1 = 0.070, h2 = 0.055, rise = 16e-12;
    const auto bits = prbs7_bits(7, 300);
    const auto wave = slotted_levels(dfe_channel(bits, h0, h1, h2), dfe_origin, ui, rise);
    std::vector<double> side_p, side_n;
    for (double v : wave.value) {
        side_p.push_back(0.47 + v / 2);
        side_n.push_back(0.47 - v / 2);
    }
    write_wave(in_scratch("dfe.txt"), {"v(sum_e_p)", "v(sum_e_n)"}, wave.time, {side_p, side_n});
    const auto instants = slot_centres(bits, dfe_origin, 4, 296);
    write_instants(in_scratch("dfe_bits.txt"), instants);
    const std::string columns = "--col 'v(sum_e_p)' --neg 'v(sum_e_n)' --phase 0 --feedback 30.25e-12";
    const std::string base = dfe_command("dfe.txt", "dfe_bits.txt", columns);

    auto run = run_tool(base + " --tap1 0 --tap2 0 --iterations 0");
    expect(run.status == 0, "taps off runs");
    expect_near(figure(run, "height_mv"), -50.0, 1e-6, "taps off: closed at 2 (h0 - h1 - h2) = -50 mV");

    std::vector<Instant> own;
    for (std::size_t i = 2; i < instants.size(); i += 2)
        own.push_back(instants[i]);
    const auto plain = measure_eye(trace_of(wave), own, ui, dfe_step);
    expect_near(plain.height, -0.050, 1e-9, "eye on the same own bits agrees with taps off");

    const double closing = 30e-12 + dfe_step * 200.0 / 220.0;
    const double target = closing - 40e-12;
    const double shift = target * (1.0 - 1.0 / 16.0);
    run = run_tool(base + " --tap1 70 --tap2 55");
    expect(run.status == 0 && run.figure_lines == 5, "taps on runs and prints five figures");
    expect_near(figure(run, "height_mv"), 200.0, 1e-6, "taps on: 2 h0 = 200 mV");
    expect_near(figure(run, "iterations"), 4, 0, "four moves of the instants");
    expect_near(figure(run, "shift_ps"), shift * 1e12, 1e-3, "shift is 15/16 of P* = -9.5455 ps, so -8.9489 ps");
    expect_near(figure(run, "centre_ps"), target / 32 * 1e12, 1e-3, "residual centre P*/32 = -0.2983 ps");
    expect_near(figure(run, "width_ui"), (closing + 40e-12 + shift) / ui, 1e-5,
                "width from the boundary at -40 ps - shift to c, 0.7688 UI");

    run = run_tool(base + " --tap1 70 --tap2 55 --iterations 1");
    expect_near(figure(run, "shift_ps"), target / 2 * 1e12, 1e-3, "one move: shift P*/2 = -4.7727 ps");
    expect_near(figure(run, "centre_ps"), target / 4 * 1e12, 1e-3, "one move: residual P*/4 = -2.3864 ps");

    run = run_tool(base + " --tap1 -70 --tap2 55 --iterations 0");
    expect(run.status == 0 && figure(run, "height_mv") < 0 && figure(run, "width_ui") == 0,
           "tap1 of the wrong sign closes the eye");
    // With tap2 of the wrong sign the flat part reads 2 (h0 - 2 h2) = -20 mV
    // until the own decision, after which the tap adds h2 a_k and the eye
    // stays open to the end of the window.
    run = run_tool(base + " --tap1 70 --tap2 -55 --iterations 0");
    expect(run.status != 0 && run.figure_lines == 0,
           "tap2 of the wrong sign leaves no eye that can be bounded, and fails");
    run = run_tool(base + " --tap1 55 --tap2 70 --iterations 0");
    expect_near(figure(run, "height_mv"), 140.0, 1e-6,
                "taps swapped leave 2 (h0 - 2 |h1 - h2|) = 140 mV (as would taps fed from the wrong phases)");
}

// h1 70 mV only, feedback 60.25 ps. The h1 tap takes bit k-1 at
// 60.25 - 80 = -19.75 ps from the instant of bit k. The grid point at -20 ps
// still holds bit k-3 and reads 2 (h0 - 2 h1) = -80 mV, the one at -19.5 ps
// reads 200 mV, so the opening lies at o = -20 + 0.5 x 80 / 280 ps and moves
// with the instants. The closing is the ramp's zero at the boundary after the
// bit, 40 ps - P from the instants. P tends to P* = o + 40 ps, halving the
// rest at each move, and stops after five moves.
void test_dfe_feedback()
{
    section("dfe-eye: h1 only, feedback 60.25 ps limits the eye, the shift chases the tap");
    const double h0 = 0.100, h1 = 0.070, rise = 16e-12;
    const auto bits = prbs7_bits(21, 300);
    const auto wave = slotted_levels(dfe_channel(bits, h0, h1, 0.0), dfe_origin, ui, rise);
    write_wave(in_scratch("dfe_h1.txt"), {"v(sum_o)"}, wave.time, {wave.value});
    write_instants(in_scratch("dfe_h1_bits.txt"), slot_centres(bits, dfe_origin, 5, 295));
    const std::string base =
        dfe_command("dfe_h1.txt", "dfe_h1_bits.txt", "--col 'v(sum_o)' --phase 1 --tap1 70 --tap2 0");

    const double opening = -20e-12 + dfe_step * 80.0 / 280.0;
    const double target = opening + 40e-12;
    auto run = run_tool(base + " --feedback 60.25e-12");
    expect(run.status == 0, "feedback 60.25 ps runs");
    const double shift = target * (1.0 - 1.0 / 32.0);
    expect_near(figure(run, "height_mv"), 200.0, 1e-6, "height 2 h0");
    expect_near(figure(run, "iterations"), 5, 0, "five moves");
    expect_near(figure(run, "shift_ps"), shift * 1e12, 1e-3, "shift 31/32 of P* = 20.1429 ps, so 19.5134 ps (later)");
    expect_near(figure(run, "centre_ps"), target / 64 * 1e12, 1e-3, "residual centre P*/64 = 0.3147 ps");
    expect_near(figure(run, "width_ui"), (40e-12 - shift - opening) / ui, 1e-5, "width 0.5043 UI");

    run = run_tool(base + " --feedback 60.25e-12 --iterations 2");
    expect(run.status == 0 && figure(run, "iterations") == 2, "two moves when asked for two");
    expect_near(figure(run, "shift_ps"), target * 0.75 * 1e12, 1e-3, "two moves: shift 3/4 of P*");
    expect_near(figure(run, "centre_ps"), target / 8 * 1e12, 1e-3, "two moves: residual P*/8");

    // With the switch at the boundary or earlier, the ramps bound the eye.
    run = run_tool(base + " --feedback 35.25e-12");
    expect(run.status == 0 && figure(run, "iterations") == 0, "feedback 35.25 ps needs no move");
    expect_near(figure(run, "width_ui"), 1.0, 1e-9, "feedback 35.25 ps leaves the full 1 UI");
    expect_near(figure(run, "centre_ps"), 0.0, 1e-6, "and the centre on the instants");
}

// Own slots hold h0 a_k + h1 (2 b_{k-1} - 1) + h2 a_{k-2}, with b_{k-1} the
// other phase's bit from the file, drawn at random. The other phase's slots
// hold garbage from {-G, -G/3, G/3, G} that has nothing to do with those bits.
// With both taps right, a ramp from garbage to a one leaves zero at
// f = M / (h0 + M) of its length, M = G + h1 + h2, and the ramp out of it at
// f = h0 / (h0 + M), so the width is ui + rise (h0 - M) / (h0 + M).
void test_dfe_garbage()
{
    section("dfe-eye: other phase's slots garbage, its bits random");
    const double h0 = 0.100, h1 = 0.070, h2 = 0.055, garbage = 0.060, rise = 20e-12;
    const auto own_bits = prbs7_bits(13, 320);
    const double choices[] = {-garbage, -garbage / 3, garbage / 3, garbage};
    Lcg random{777};

    std::vector<int> bits;
    std::vector<double> levels;
    for (std::size_t m = 0; m < own_bits.size(); ++m) {
        double v = h0 * (2 * own_bits[m] - 1);
        if (m >= 1) {
            v += h1 * (2 * bits.back() - 1);
            v += h2 * (2 * own_bits[m - 1] - 1);
        }
        bits.push_back(own_bits[m]);
        levels.push_back(v);
        bits.push_back(static_cast<int>(random.next() & 1));
        levels.push_back(choices[random.next() % 4]);
    }
    const auto wave = slotted_levels(levels, dfe_origin, ui, rise);
    write_wave(in_scratch("dfe_garbage.txt"), {"v(sum_e)"}, wave.time, {wave.value});
    write_instants(in_scratch("dfe_garbage_bits.txt"), slot_centres(bits, dfe_origin, 2, bits.size() - 4));
    const std::string base = dfe_command("dfe_garbage.txt", "dfe_garbage_bits.txt",
                                         "--col 'v(sum_e)' --tap1 70 --tap2 55 --feedback 40.25e-12");

    const double m = garbage + h1 + h2;
    auto run = run_tool(base + " --phase 0");
    expect(run.status == 0, "own phase runs");
    expect_near(figure(run, "height_mv"), 200.0, 1e-6, "height 2 h0 despite the garbage");
    expect_near(figure(run, "width_ui"), (ui + rise * (h0 - m) / (h0 + m)) / ui, 1e-6, "width 0.9254 UI");
    expect_near(figure(run, "centre_ps"), 0.0, 1e-6, "centre on the instants");
    expect(figure(run, "shift_ps") == 0 && figure(run, "iterations") == 0, "no move needed");

    run = run_tool(base + " --phase 1");
    expect(run.status != 0 || figure(run, "height_mv") < 0, "folding the garbage phase gives no eye");
}

void test_dfe_failures()
{
    section("dfe-eye: inputs that must fail");
    const std::string columns = "--col 'v(sum_e_p)' --neg 'v(sum_e_n)' --phase 0 --feedback 30.25e-12";
    const std::string taps = " --tap1 70 --tap2 55";
    auto command = [&](const std::string& wave, const std::string& samples, const std::string& rest) {
        return "dfe-eye --wave '" + wave + "' --samples '" + samples + "' --ui 80e-12 --step 0.5e-12 " + rest;
    };
    const std::string wave = in_scratch("dfe.txt"), samples = in_scratch("dfe_bits.txt");
    const auto good = run_tool(command(wave, samples, columns + taps));
    expect(good.status == 0 && std::fabs(figure(good, "height_mv") - 200.0) < 1e-6,
           "the good case passes (so each case below fails on its own fault)");

    expect_tool_failure(command(in_scratch("no_such_wave.txt"), samples, columns + taps), "a missing waveform");
    expect_tool_failure(command(wave, in_scratch("no_such_bits.txt"), columns + taps), "a missing bit file");
    expect_tool_failure(command(in_cases("garbled_nan.txt"), samples, "--col 'v(a)' --phase 0 --feedback 0" + taps),
                        "a waveform with a NaN");
    expect_tool_failure(command(wave, in_cases("samples_garbled.txt"), columns + taps), "a garbled bit line");
    expect_tool_failure(command(wave, in_cases("bits_out_of_order.txt"), columns + taps), "bits out of time order");

    // cut at 90 %
    const auto full = Waveform::read(wave);
    const auto p = full.trace("v(sum_e_p)"), n = full.trace("v(sum_e_n)");
    const std::size_t keep = p.time().size() * 9 / 10;
    write_wave(in_scratch("dfe_cut.txt"), {"v(sum_e_p)", "v(sum_e_n)"},
               std::vector<double>(p.time().begin(), p.time().begin() + keep),
               {std::vector<double>(p.value().begin(), p.value().begin() + keep),
                std::vector<double>(n.value().begin(), n.value().begin() + keep)});
    expect_tool_failure(command(in_scratch("dfe_cut.txt"), samples, columns + taps), "a waveform cut at 90 %");

    // One line dropped would swap the phase of every later bit.
    auto instants = read_instants(samples);
    auto dropped = instants;
    dropped.erase(dropped.begin() + 100);
    write_instants(in_scratch("dfe_dropped.txt"), dropped);
    expect_tool_failure(command(wave, in_scratch("dfe_dropped.txt"), columns + taps), "a bit line missing");

    write_instants(in_scratch("dfe_few.txt"), std::vector<Instant>(instants.begin(), instants.begin() + 40));
    expect_tool_failure(command(wave, in_scratch("dfe_few.txt"), columns + taps), "19 own bits, too few ones and zeros");

    for (const auto& [rest, what] : std::vector<std::pair<std::string, std::string>>{
             {"--col 'v(sum_e_p)' --neg 'v(sum_e_n)' --phase 2 --feedback 30.25e-12" + taps, "phase 2"},
             {"--col 'v(sum_e_p)' --neg 'v(sum_e_n)' --phase 0 --feedback -1e-12" + taps, "a negative feedback delay"},
             {columns + " --tap1 nan --tap2 55", "a NaN tap"},
             {columns + " --tap1 70", "no --tap2"},
             {columns + taps + " --iterations -1", "-1 iterations"},
             {columns + taps + " --iterations 2.5", "2.5 iterations"},
             {"--col 'v(sum_e_x)' --phase 0 --feedback 30.25e-12" + taps, "a column that is not there"}})
        expect_tool_failure(command(wave, samples, rest), what);
    expect_tool_failure("dfe-eye --wave '" + wave + "' --samples '" + samples + "' --ui 80e-12 --step 90e-12 " +
                            columns + taps,
                        "a step longer than the UI");

    // Own bits held for 2 UI and 5 ps late, so the eye is still open at +1 UI.
    const auto held_bits = prbs7_bits(5, 200);
    std::vector<double> held;
    std::vector<Instant> all;
    for (std::size_t m = 0; m < held_bits.size(); ++m) {
        held.push_back(held_bits[m] ? 0.05 : -0.05);
        all.push_back({dfe_origin + (2.0 * m + 1.0) * ui, held_bits[m]});
        all.push_back({dfe_origin + (2.0 * m + 2.0) * ui, 0});
    }
    const auto late = slotted_levels(held, dfe_origin + 5e-12, 2 * ui, 4e-12);
    write_wave(in_scratch("dfe_held.txt"), {"v(sum)"}, late.time, {late.value});
    write_instants(in_scratch("dfe_held_bits.txt"), std::vector<Instant>(all.begin() + 2, all.end() - 6));
    expect_tool_failure(command(in_scratch("dfe_held.txt"), in_scratch("dfe_held_bits.txt"),
                                "--col 'v(sum)' --phase 0 --tap1 0 --tap2 0 --feedback 40e-12 --iterations 0"),
                        "an eye still open at the end of the window");
}

// -----------------------------------------------------------------------------
// Malformed waveforms
// -----------------------------------------------------------------------------
void test_malformed()
{
    section("waveform reader: malformed files");
    for (const char* name : {"empty.txt", "header_only.txt", "no_header.txt", "garbled_text.txt", "garbled_nan.txt",
                             "time_backwards.txt", "cut_row.txt", "missing.txt"}) {
        expect_error([&] { Waveform::read(in_cases(name)); }, std::string("reading ") + name);
        expect_tool_failure("mean --wave '" + in_cases(name) + "' --col 'v(a)' --from 0 --to 1e-12",
                            std::string("tool mean on ") + name);
    }
    write_wave(in_scratch("twice.txt"), {"v(a)", "V(A)"}, {0.0, 1e-12}, {{0.0, 1.0}, {0.0, 1.0}});
    expect_error([&] { Waveform::read(in_scratch("twice.txt")); }, "a column name given twice");

    write_wave(in_scratch("good.txt"), {"v(a)", "v(b)"}, {0.0, 1e-12, 3e-12}, {{0.0, 1.0, 2.0}, {1.0, 1.0, 1.0}});
    const auto wave = Waveform::read(in_scratch("good.txt"));
    const auto trace = wave.trace("v(a)", "v(b)");
    expect_near(trace.at(2e-12), 0.5, 1e-12, "a good file reads and interpolates (a - b at 2 ps is 0.5)");
    expect_error([&] { trace.at(3.5e-12); }, "interpolation past the end");
    expect_error([&] { wave.trace("v(c)"); }, "an absent column");
    expect_tool_failure("nonsense --wave x", "an unknown command");
    expect_tool_failure("mean --wave '" + in_scratch("good.txt") + "' --col 'v(a)' --from 0 --to 2e-12 --colour red",
                        "an unknown option");
}

// -----------------------------------------------------------------------------
// Front-end FIR
// -----------------------------------------------------------------------------
// A response with an undershoot, summing to 1.6, on a 2.5 ps grid.
const double fir_step = 2.5e-12;
const std::vector<double> known_fir = {0.0, 0.05, 0.30, 0.55, 0.45, 0.25, 0.10, 0.02, -0.06, -0.08, -0.02, 0.04};

// random levels on the grid, so every tap is excited
std::vector<double> random_input(std::size_t count, unsigned seed)
{
    Lcg random{seed};
    std::vector<double> x(count);
    for (auto& v : x)
        v = 0.02 * (static_cast<double>(random.next() % 2001) / 1000.0 - 1.0);
    return x;
}

double convolve(const std::vector<double>& fir, const std::vector<double>& x, std::size_t n)
{
    double u = 0.0;
    for (std::size_t k = 0; k < fir.size() && k <= n; ++k)
        u += fir[k] * x[n - k];
    return u;
}

// Input and output as pairs about 0.5 V, so a swapped pair flips the sign.
void write_fir_wave(const std::string& path, const std::vector<double>& x, const std::vector<double>& y)
{
    std::vector<double> time, x_p, x_n, y_p, y_n;
    for (std::size_t n = 0; n < x.size(); ++n) {
        time.push_back(static_cast<double>(n) * fir_step);
        x_p.push_back(0.5 + x[n] / 2);
        x_n.push_back(0.5 - x[n] / 2);
        y_p.push_back(0.45 + y[n] / 2);
        y_n.push_back(0.45 - y[n] / 2);
    }
    write_wave(path, {"v(pad_p)", "v(pad_n)", "v(sum_p)", "v(sum_n)"}, time, {x_p, x_n, y_p, y_n});
}

std::vector<double> read_fir_file(const std::string& path)
{
    std::ifstream file(path);
    std::string line;
    std::vector<double> taps;
    while (std::getline(file, line)) {
        std::istringstream stream(line);
        std::string key;
        stream >> key;
        double v = 0.0;
        if (key == "fe_fir")
            while (stream >> v)
                taps.push_back(v);
    }
    return taps;
}

void test_fir()
{
    section("fir: known 12-tap response, gain 1.6, offset 7 mV, random input");
    const auto x = random_input(2000, 4242);
    std::vector<double> y(x.size());
    for (std::size_t n = 0; n < x.size(); ++n)
        y[n] = 0.007 + convolve(known_fir, x, n);

    std::vector<double> time(x.size());
    for (std::size_t n = 0; n < x.size(); ++n)
        time[n] = static_cast<double>(n) * fir_step;
    FirWindow window;
    window.step = fir_step;
    window.from = 40 * fir_step;
    window.to = 1990 * fir_step;
    window.taps = 16;
    window.ridge = 0.0;
    const auto fit = fit_fir(Trace(time, x, "x"), Trace(time, y, "y"), window);
    double worst = 0.0;
    for (std::size_t k = 0; k < 16; ++k)
        worst = std::max(worst, std::fabs(fit.taps[k] - (k < known_fir.size() ? known_fir[k] : 0.0)));
    expect_near(worst, 0.0, 1e-9, "every tap recovered, the four beyond the response at zero");
    expect_near(fit.gain, 1.6, 1e-9, "gain 1.6");
    expect_near(fit.offset, 0.007, 1e-9, "offset 7 mV");
    expect_near(fit.fit_rms, 0.0, 1e-9, "residual 0");
    expect(fit.peak_index == 3, "peak at tap 3");
    expect_near(fit.tail, 0.0, 1e-6, "nothing in the last tenth");
    expect(fit.samples == 1951, "1951 samples (grid points 40 to 1990)");

    // the tool without penalties, and the parameter file it writes
    write_fir_wave(in_scratch("fir.txt"), x, y);
    const std::string window_text = " --step 2.5e-12 --taps 16 --from 100e-12 --to 4975e-12 --ridge 0 --smooth 0";
    const std::string base = "fir --wave '" + in_scratch("fir.txt") + "' --col 'v(sum_p)' --neg 'v(sum_n)'" + window_text;
    auto run = run_tool(base + " --in 'v(pad_p)' --in-neg 'v(pad_n)' --out '" + in_scratch("fir_params.txt") + "'");
    expect(run.status == 0, "tool fir runs");
    expect_near(figure(run, "gain"), 1.6, 1e-4, "tool gain 1.6");
    expect_near(figure(run, "offset_mv"), 7.0, 1e-3, "tool offset 7 mV");
    const auto taps = read_fir_file(in_scratch("fir_params.txt"));
    expect(taps.size() == 16, "fe_fir holds 16 values");
    if (taps.size() == 16)
        expect_near(taps[3], 0.55, 1e-4, "fe_fir tap 3 is 0.55");
    run = run_tool(base + " --in 'v(pad_n)' --in-neg 'v(pad_p)' --out '" + in_scratch("fir_swapped.txt") + "'");
    expect_near(figure(run, "gain"), -1.6, 1e-4, "input pair swapped, gain -1.6");
    run = run_tool(base + " --in 'v(pad_p)' --out '" + in_scratch("fir_single.txt") + "'");
    expect_near(figure(run, "gain"), 3.2, 1e-3, "one side of the input only, gain 3.2");

    const std::string out = " --out '" + in_scratch("fir_bad.txt") + "'";
    const std::string pads = " --in 'v(pad_p)' --in-neg 'v(pad_n)'";
    expect_tool_failure("fir --wave '" + in_cases("garbled_nan.txt") + "' --in 'v(a)' --col 'v(a)'" + window_text + out,
                        "fir on a waveform with a NaN");
    expect_tool_failure("fir --wave '" + in_scratch("no_such_wave.txt") + "' --col 'v(sum_p)'" + pads + window_text + out,
                        "fir on a missing waveform");
    expect_tool_failure("fir --wave '" + in_scratch("fir.txt") + "' --col 'v(sum_p)'" + pads +
                            " --step 2.5e-12 --taps 16 --from 100e-12 --to 6000e-12" + out,
                        "fir window past the waveform's end");
    expect_tool_failure("fir --wave '" + in_scratch("fir.txt") + "' --col 'v(sum_p)'" + pads +
                            " --step 2.5e-12 --taps 16 --from 10e-12 --to 4975e-12" + out,
                        "fir history before the waveform's start");
    expect_tool_failure("fir --wave '" + in_scratch("fir.txt") + "' --col 'v(sum_p)'" + pads +
                            " --step 2.5e-12 --taps 16 --from 100e-12 --to 250e-12" + out,
                        "fir with 61 samples for 17 unknowns");
    expect_tool_failure("fir --wave '" + in_scratch("fir.txt") + "' --col 'v(sum_p)'" + pads +
                            " --step 2.5e-12 --taps 16 --from 100e-12 --to 4975e-12 --ridge -1" + out,
                        "a negative ridge");
    expect_tool_failure("fir --wave '" + in_scratch("fir.txt") + "' --col 'v(sum_p)'" + pads +
                            " --step 2.5e-12 --taps 16 --from 100e-12 --to 4975e-12 --smooth nan" + out,
                        "a NaN smoothing weight");
    expect_tool_failure(base + pads + " --taps 1 --out x", "fir with --taps given twice");
    expect_tool_failure("fir --wave '" + in_scratch("fir.txt") + "' --col 'v(sum_p)'" + pads +
                            " --step 0 --taps 16 --from 100e-12 --to 4975e-12 --ridge 0 --smooth 0" + out,
                        "a zero step");
    expect_tool_failure(base + pads + " --out '" + in_scratch("no_such_dir/fir.txt") + "'", "an unwritable output file");

    // a silent input cannot be fitted
    write_fir_wave(in_scratch("fir_silent.txt"), std::vector<double>(x.size(), 0.0), y);
    expect_tool_failure("fir --wave '" + in_scratch("fir_silent.txt") + "' --col 'v(sum_p)'" + pads + window_text + out,
                        "fir on a silent input");
}

// A smooth response, 120 taps, seen only through a band-limited input: NRZ
// levels every 80 ps with 30 ps ramps. The default penalties must leave the
// gain and the output in that band, though not every tap, where they were.
void test_fir_band_limited()
{
    section("fir: smooth 60 ps response from a band-limited input, default penalties");
    std::vector<double> response(120, 0.0);
    for (std::size_t k = 4; k < response.size(); ++k) {
        const double s = (static_cast<double>(k) - 4.0) * fir_step / 20e-12;
        response[k] = 0.25 * s * s * std::exp(-s) - 0.02 * s * std::exp(-s / 3.0);
    }
    double gain = 0.0;
    for (double h : response)
        gain += h;

    const auto levels = random_input(200, 31);
    const int per_bit = 32;
    std::vector<double> x(levels.size() * per_bit), y(x.size());
    for (std::size_t n = 0; n < x.size(); ++n) {
        const std::size_t bit = n / per_bit, into = n % per_bit;
        const double before = bit > 0 ? levels[bit - 1] : 0.0;
        x[n] = into < 12 ? before + (levels[bit] - before) * static_cast<double>(into) / 12.0 : levels[bit];
    }
    for (std::size_t n = 0; n < x.size(); ++n)
        y[n] = 0.004 + convolve(response, x, n);
    write_fir_wave(in_scratch("fir_band.txt"), x, y);
    const auto run = run_tool("fir --wave '" + in_scratch("fir_band.txt") +
                              "' --in 'v(pad_p)' --in-neg 'v(pad_n)' --col 'v(sum_p)' --neg 'v(sum_n)'"
                              " --step 2.5e-12 --taps 120 --from 400e-12 --to 15000e-12 --out '" +
                              in_scratch("fir_band_params.txt") + "'");
    expect(run.status == 0, "tool fir runs with its default penalties");
    expect_near(figure(run, "gain"), gain, 0.01 * gain, "gain within 1 %");
    expect(figure(run, "fit_rms_mv") < 0.01 * figure(run, "output_rms_mv"), "residual under 1 % of the output");
    expect(figure(run, "tail_ratio") < 0.05, "last tenth under 5 % of the peak");
}

// A tanh limiter after the known response, offset -12 mV.
FrontEnd limiter_front_end()
{
    FrontEnd front;
    front.step = fir_step;
    front.fir = known_fir;
    for (int i = -30; i <= 30; ++i) {
        const double v = 0.01 * i;
        front.dc_in.push_back(v);
        front.dc_out.push_back(0.2 * std::tanh(v / 0.08));
    }
    return front;
}

void write_front_end(const std::string& path, const FrontEnd& front, double out_scale, const std::string& extra)
{
    std::ofstream file(path);
    file << "# front end\ncorner tt\nfe_dt_ps " << front.step * 1e12 << "\nfe_fir";
    char text[40];
    for (double h : front.fir) {
        std::snprintf(text, sizeof text, " %.12g", h);
        file << text;
    }
    file << "\ndc_in_mv";
    for (double v : front.dc_in) {
        std::snprintf(text, sizeof text, " %.12g", v * 1e3);
        file << text;
    }
    file << "\ndc_out_mv";
    for (double v : front.dc_out) {
        std::snprintf(text, sizeof text, " %.12g", v * 1e3 * out_scale);
        file << text;
    }
    file << "\n" << extra;
}

void test_fir_check()
{
    section("fir-check: tanh limiter after a known response, offset -12 mV");
    const auto front = limiter_front_end();
    const double gain = 1.6, offset = -0.012;
    auto x = random_input(2000, 777);
    for (auto& v : x)
        v *= 10.0;  // +-0.2 V, deep into the limiter
    std::vector<double> y(x.size()), time(x.size());
    for (std::size_t n = 0; n < x.size(); ++n) {
        time[n] = static_cast<double>(n) * fir_step;
        y[n] = static_curve(front, convolve(known_fir, x, n) / gain) + offset;
    }
    expect_near(static_curve(front, 0.5), 0.2 * std::tanh(0.3 / 0.08), 1e-12, "the curve is flat beyond its last point");
    expect_near(static_curve(front, 0.015), 0.1 * (std::tanh(0.01 / 0.08) + std::tanh(0.02 / 0.08)), 1e-12,
                "the curve is linear between points");

    std::vector<Instant> instants;
    double power = 0.0;
    for (std::size_t n = 100; n < 1990; n += 7) {
        instants.push_back({time[n], 1});
        power += y[n] * y[n];
    }
    const double signal_rms = std::sqrt(power / static_cast<double>(instants.size()));
    write_fir_wave(in_scratch("check.txt"), x, y);
    write_instants(in_scratch("check_instants.txt"), instants);
    write_front_end(in_scratch("front.txt"), front, 1.0, "tap1_mv_per_code -2.5\n");

    const auto result = compare_front_end(front, Trace(time, x, "x"), Trace(time, y, "y"), instants, offset);
    expect_near(result.rms, 0.0, 1e-12, "the model reproduces its own output");
    expect(result.samples == instants.size(), "every instant compared");

    const std::string base = "fir-check --wave '" + in_scratch("check.txt") +
                             "' --in 'v(pad_p)' --in-neg 'v(pad_n)' --col 'v(sum_p)' --neg 'v(sum_n)' --samples '" +
                             in_scratch("check_instants.txt") + "'";
    auto run = run_tool(base + " --params '" + in_scratch("front.txt") + "' --offset -0.012");
    expect(run.status == 0, "tool fir-check runs");
    expect_near(figure(run, "error_rms_mv"), 0.0, 1e-6, "tool error 0");
    expect_near(figure(run, "signal_rms_mv"), signal_rms * 1e3, 1e-3, "tool signal rms");
    run = run_tool(base + " --params '" + in_scratch("front.txt") + "' --offset 0.008");
    expect_near(figure(run, "error_rms_mv"), 20.0, 1e-6, "an offset 20 mV off gives 20 mV rms");
    expect_near(figure(run, "error_worst_mv"), 20.0, 1e-6, "and 20 mV worst, model above");

    // Doubled output table: the error is the model's own output less the offset.
    double doubled = 0.0;
    for (const auto& instant : instants) {
        const double v = y[static_cast<std::size_t>(std::lround(instant.time / fir_step))] - offset;
        doubled += v * v;
    }
    write_front_end(in_scratch("front_doubled.txt"), front, 2.0, "");
    run = run_tool(base + " --params '" + in_scratch("front_doubled.txt") + "' --offset -0.012");
    expect_near(figure(run, "error_rms_mv"), 1e3 * std::sqrt(doubled / static_cast<double>(instants.size())), 1e-3,
                "a DC table twice too large gives the known error");
    run = run_tool("fir-check --wave '" + in_scratch("check.txt") +
                   "' --in 'v(pad_n)' --in-neg 'v(pad_p)' --col 'v(sum_p)' --neg 'v(sum_n)' --samples '" +
                   in_scratch("check_instants.txt") + "' --params '" + in_scratch("front.txt") + "' --offset -0.012");
    expect(figure(run, "error_rms_mv") > 100.0, "an input pair swapped gives an error above 100 mV rms");

    // broken parameter files
    const std::vector<std::pair<std::string, std::string>> broken = {
        {"fe_dt_ps 2.5\nfe_fir 1 2\ndc_in_mv -1 1\n", "dc_out_mv missing"},
        {"fe_dt_ps 2.5\nfe_fir 1 2\nfe_fir 1 2\ndc_in_mv -1 1\ndc_out_mv -1 1\n", "fe_fir twice"},
        {"fe_dt_ps 2.5\nfe_fir 1 2\ndc_in_mv 1 -1\ndc_out_mv -1 1\n", "dc_in_mv decreasing"},
        {"fe_dt_ps 2.5\nfe_fir 1 2\ndc_in_mv -1 0 1\ndc_out_mv -1 1\n", "dc tables of unequal length"},
        {"fe_dt_ps 2.5\nfe_fir 1 nan\ndc_in_mv -1 1\ndc_out_mv -1 1\n", "a NaN tap"},
        {"fe_dt_ps 2.5 2.5\nfe_fir 1 2\ndc_in_mv -1 1\ndc_out_mv -1 1\n", "two steps"},
        {"fe_dt_ps 2.5\nfe_fir 1 -1\ndc_in_mv -1 1\ndc_out_mv -1 1\n", "a FIR summing to zero"},
        {"fe_dt_ps 2.5\nfe_fir\ndc_in_mv -1 1\ndc_out_mv -1 1\n", "fe_fir without values"},
    };
    int index = 0;
    for (const auto& [text, what] : broken) {
        const std::string path = in_scratch("front_broken_" + std::to_string(index++) + ".txt");
        std::ofstream(path) << text;
        expect_error([&] { read_front_end(path); }, what);
    }
    expect_tool_failure(base + " --params '" + in_scratch("no_such_params.txt") + "' --offset 0", "a missing parameter file");
    expect_tool_failure("fir-check --wave '" + in_cases("cut_row.txt") + "' --in 'v(a)' --col 'v(a)' --samples '" +
                            in_scratch("check_instants.txt") + "' --params '" + in_scratch("front.txt") + "' --offset 0",
                        "a waveform with a short row");
    write_instants(in_scratch("check_late.txt"), {{time[100], 1}, {time.back() + 1e-12, 1}});
    expect_tool_failure(base.substr(0, base.find("--samples")) + "--samples '" + in_scratch("check_late.txt") +
                            "' --params '" + in_scratch("front.txt") + "' --offset 0",
                        "instants past the waveform's end");
    write_instants(in_scratch("check_few.txt"), std::vector<Instant>(instants.begin(), instants.begin() + 19));
    expect_tool_failure(base.substr(0, base.find("--samples")) + "--samples '" + in_scratch("check_few.txt") +
                            "' --params '" + in_scratch("front.txt") + "' --offset 0",
                        "19 instants");
}

// -----------------------------------------------------------------------------
// Pulse sums
// -----------------------------------------------------------------------------
double pad_pulse(double t)
{
    // 1 ns of line delay, then a 60 mV peak with a slow tail
    const double s = t - 1e-9;
    return s <= 0.0 ? 0.0 : 0.06 * (s / 40e-12) * std::exp(1.0 - s / 40e-12);
}

void test_superpose()
{
    section("superpose: PRBS7 pad waveform from a known pulse");
    const double lead = 200e-12, length = 2.4e-9;
    const auto bits = prbs7_bits(5, 60);
    {
        std::ofstream file(in_scratch("pad_pulse.txt"));
        file << "time pad\n";
        char text[64];
        for (int n = 0; n * fir_step <= length + 1e-15; ++n) {
            std::snprintf(text, sizeof text, "%.6e %.9e\n", n * fir_step, pad_pulse(n * fir_step));
            file << text;
        }
    }
    {
        std::ifstream in(in_scratch("pad_pulse.txt"));
        std::ofstream out(in_scratch("pad_pulse_double.txt"));
        std::string line;
        std::getline(in, line);
        out << line << '\n';
        double t = 0.0, v = 0.0;
        while (in >> t >> v)
            out << t << ' ' << 2.0 * v << '\n';
    }
    std::vector<double> time, pad_p, pad_n;
    for (int n = 0; n * 1e-12 <= lead + 60 * ui + 1e-15; ++n) {
        const double t = n * 1e-12;
        double v = 0.0;
        for (std::size_t i = 0; i < bits.size(); ++i) {
            const double age = t - lead - static_cast<double>(i) * ui;
            if (age >= 0.0 && age <= length)
                v += (2.0 * bits[i] - 1.0) * pad_pulse(age);
        }
        time.push_back(t);
        pad_p.push_back(0.5 + v / 2);
        pad_n.push_back(0.5 - v / 2);
    }
    write_wave(in_scratch("pads.txt"), {"v(pad_p)", "v(pad_n)"}, time, {pad_p, pad_n});
    write_bits(in_scratch("pad_bits.txt"), bits);
    std::vector<int> inverted;
    for (int b : bits)
        inverted.push_back(1 - b);
    write_bits(in_scratch("pad_bits_inverted.txt"), inverted);

    auto command = [&](const std::string& pulse, const std::string& bit_file, const std::string& to) {
        return "superpose --pulse '" + in_scratch(pulse) + "' --bits '" + in_scratch(bit_file) +
               "' --lead 200e-12 --ui 80e-12 --wave '" + in_scratch("pads.txt") +
               "' --col 'v(pad_p)' --neg 'v(pad_n)' --from 1.3e-9 --to " + to + " --step 2.5e-12";
    };
    auto run = run_tool(command("pad_pulse.txt", "pad_bits.txt", "5e-9"));
    expect(run.status == 0, "tool superpose runs");
    const double signal = figure(run, "signal_rms_mv");
    expect(signal > 20.0, "the pads carry signal in the window");
    expect_near(figure(run, "error_rms_mv"), 0.0, 1e-3 * signal, "the sum of pulses reproduces the pads");
    run = run_tool(command("pad_pulse_double.txt", "pad_bits.txt", "5e-9"));
    expect_near(figure(run, "error_rms_mv"), signal, 1e-3 * signal, "a pulse twice too large errs by the signal");
    run = run_tool(command("pad_pulse.txt", "pad_bits_inverted.txt", "5e-9"));
    expect_near(figure(run, "error_rms_mv"), 2 * signal, 2e-3 * signal, "inverted bits err by twice the signal");

    expect_tool_failure(command("pad_pulse.txt", "pad_bits.txt", "5.2e-9"), "a window past the pattern's end");
    expect_tool_failure(command("no_such_pulse.txt", "pad_bits.txt", "5e-9"), "a missing pulse file");
    expect_tool_failure(command("pad_pulse.txt", "no_such_bits.txt", "5e-9"), "a missing bit file");
    {
        std::ofstream(in_scratch("pad_pulse_nan.txt")) << "time pad\n0 0\n2.5e-12 nan\n5e-12 0\n";
        std::ofstream(in_scratch("pad_pulse_named.txt")) << "time v(pad)\n0 0\n2.5e-12 0.01\n5e-12 0\n";
        std::ofstream(in_scratch("pad_pulse_late.txt")) << "time pad\n1e-12 0\n2.5e-12 0.01\n5e-12 0\n";
    }
    expect_tool_failure(command("pad_pulse_nan.txt", "pad_bits.txt", "5e-9"), "a pulse file with a NaN");
    expect_tool_failure(command("pad_pulse_named.txt", "pad_bits.txt", "5e-9"), "a pulse file without a 'pad' column");
    expect_tool_failure(command("pad_pulse_late.txt", "pad_bits.txt", "5e-9"), "a pulse that starts after its bit");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: lrxmeas_tests LRXMEAS CASE_DIR SCRATCH_DIR\n");
        return 2;
    }
    tool = argv[1];
    cases = argv[2];
    scratch = argv[3];

    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"eye full rate", test_eye_full_rate}, {"eye half rate", test_eye_half_rate},
        {"eye closed", test_eye_closed},       {"eye failures", test_eye_failures},
        {"worst", test_worst},                 {"prbs", test_prbs},
        {"prbs tool", test_prbs_tool},         {"pulse", test_pulse},
        {"check", test_check},                 {"energy", test_energy},
        {"crossing", test_crossing},           {"dfe taps", test_dfe_taps},
        {"dfe feedback", test_dfe_feedback},   {"dfe garbage", test_dfe_garbage},
        {"dfe failures", test_dfe_failures},   {"malformed", test_malformed},
        {"fir", test_fir},                     {"fir band limited", test_fir_band_limited},
        {"fir check", test_fir_check},
        {"superpose", test_superpose},
    };
    for (const auto& [name, test] : tests) {
        try {
            test();
        } catch (const std::exception& error) {
            expect(false, std::string(name) + " stopped on an exception: " + error.what());
        }
    }
    std::printf("\n%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
