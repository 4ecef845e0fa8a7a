// =============================================================================
// model_tests.cpp    link model on synthetic front ends with known answers
// =============================================================================
#include "cases.hpp"
#include "core.hpp"
#include "link.hpp"
#include "model_eye.hpp"
#include "params.hpp"
#include "pattern.hpp"
#include "prbs.hpp"
#include "tally.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace lrx;
using namespace lrx::tally;

namespace {

std::string tool;        // the lrxmodel executable
std::string cases;       // committed model inputs
std::string logic_cases; // committed logic bench inputs
std::string scratch;     // files written here, under the build tree

// -----------------------------------------------------------------------------
// Tool runs
// -----------------------------------------------------------------------------
struct Run {
    int status = -1;
    std::map<std::string, double> figures;
    std::string errors;
};

Run run_tool(const std::string& arguments)
{
    const std::string out = scratch + "/tool.out";
    const std::string err = scratch + "/tool.err";
    const int raw = std::system((tool + " " + arguments + " >" + out + " 2>" + err).c_str());
    Run run;
    run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    std::ifstream results(out);
    std::string name, equals;
    double value = 0.0;
    while (results >> name >> equals >> value)
        run.figures[name] = value;
    std::ifstream messages(err);
    std::stringstream text;
    text << messages.rdbuf();
    run.errors = text.str();
    return run;
}

void write_pulse(const std::string& path, const Pulse& pulse, const Params& params)
{
    std::ofstream file(path);
    file << "time pad\n";
    char row[64];
    for (std::size_t i = 0; i < pulse.volts.size(); ++i) {
        const double t = (static_cast<double>(pulse.first_index) + static_cast<double>(i)) * params.fe_dt_ps * 1e-12;
        std::snprintf(row, sizeof row, "%.9e %.9g\n", t, pulse.volts[i]);
        file << row;
    }
}

// -----------------------------------------------------------------------------
// Parameter and pulse files
// -----------------------------------------------------------------------------
void test_parameter_files()
{
    const std::pair<const char*, const char*> bad[] = {
        {"missing_key.params", "missing rj_ps_rms"},
        {"unknown_key.params", "unknown key 'tap3_mv_per_code'"},
        {"duplicate_key.params", "second time"},
        {"wrong_count.params", "slicer_offset_mv has 3 values, expected 4"},
        {"short_table.params", "thr_mv has 63 values, expected 64"},
        {"nan.params", "'nan' is not a finite number"},
        {"garbled.params", "'-1x5' is not a finite number"},
        {"dc_not_increasing.params", "dc_in_mv does not increase"},
        {"dc_count.params", "dc_out_mv has 3 points"},
        {"dc_odd_count.params", "dc_out_odd_mv has 3 points"},
        {"kick_count.params", "kick_odd_mv has 1 points"},
        {"trim_not_monotonic.params", "trim_mv neither increases nor decreases"},
        {"no_value.params", "corner has 0 values"},
        {"absent.params", "cannot read"},
    };
    for (const auto& [file, hint] : bad)
        expect_error([&] { read_params(cases + "/" + file); }, hint, std::string("parameter file ") + file + " fails");

    const Params params = read_params(cases + "/eye_front.params");
    expect(params.fe_fir.size() == 17 && params.trim_at(-32) == -60.0 && params.thr_at(63) == 157.5,
           "eye_front.params reads its tables");
    expect_near(params.fir_gain(), 0.65, 1e-12, "DC gain of the FIR");
    const Polarity pol = polarity_of(params);
    expect(pol.register_value() == 0, "polarity 0 from negative tap steps and rising tables");
    const Polarity mirrored = polarity_of(read_params(logic_cases + "/front_pol1.params"));
    expect(mirrored.h1 && mirrored.h2 && mirrored.trim && !mirrored.dlev, "polarity 1 of taps and trim (POL = 0xB)");

    const std::pair<const char*, const char*> bad_pulses[] = {
        {"pulse_truncated_row.txt", "fields where the header has 2"},
        {"pulse_cut_short.txt", "does not decay"},
        {"pulse_off_grid.txt", "differs from fe_dt_ps"},
        {"pulse_garbled.txt", "not a finite number"},
        {"pulse_wrong_header.txt", "two columns"},
    };
    for (const auto& [file, hint] : bad_pulses)
        expect_error([&] { read_pulse(cases + "/" + file, params); }, hint, std::string("pulse file ") + file + " fails");

    // the tool stops with a message and no figures
    const Run run = run_tool("eye --params " + cases + "/missing_key.params --pulse " + cases +
                             "/pulse_cut_short.txt --bits " + scratch + "/sent.txt --lead 1e-9 --phase-ps 45 "
                             "--codes 0,0,0,0,0,0,0");
    expect(run.status != 0 && run.figures.empty() && run.errors.find("missing rj_ps_rms") != std::string::npos,
           "lrxmodel eye exits non-zero on a parameter file with a key missing");
}

// -----------------------------------------------------------------------------
// Pattern generator
// -----------------------------------------------------------------------------
void test_pattern()
{
    const Params params = read_params(cases + "/eye_front.params");
    Pulse pulse;
    pulse.first_index = -3;
    for (int i = 0; i < 230; ++i)
        pulse.volts.push_back(std::sin(0.05 * i) * std::exp(-0.02 * i) + (i == 100 ? 0.3 : 0.0));
    const auto bits = prbs7_bits(11, 200);

    for (const bool repeat : {false, true}) {
        const PadPattern pattern(pulse, params, bits, repeat, 1000.0);
        const std::int64_t first = -50, count = 2600;
        std::vector<double> fast(static_cast<std::size_t>(count));
        pattern.fill(first, fast.size(), fast.data());
        double worst = 0.0;
        for (std::int64_t i = first; i < first + count; ++i) {
            double direct = 0.0;
            for (std::int64_t n = 0; n < (repeat ? 400 : 200); ++n) {
                const std::int64_t k = i - 100 - n * 8 - pulse.first_index;
                if (k >= 0 && k < static_cast<std::int64_t>(pulse.volts.size()))
                    direct += (bits[static_cast<std::size_t>(n % 200)] ? 1.0 : -1.0) * pulse.volts[static_cast<std::size_t>(k)];
            }
            worst = std::max(worst, std::fabs(direct - fast[static_cast<std::size_t>(i - first)]));
        }
        expect(worst < 1e-12, std::string("pad waveform equals the bit-by-bit sum") + (repeat ? " (repeating)" : ""));
    }
    expect_error([&] { PadPattern(pulse, params, bits, false, 1005.0); }, "not a whole number",
                 "a lead off the fe_dt grid fails");
}

// -----------------------------------------------------------------------------
// Core
// -----------------------------------------------------------------------------
void test_gaussian()
{
    Gaussian a(7), b(7), c(8);
    double sum = 0.0, squares = 0.0;
    bool same = true, different = false;
    const int count = 200000;
    for (int i = 0; i < count; ++i) {
        const double x = a.next();
        same = same && x == b.next();
        different = different || x != c.next();
        sum += x;
        squares += x * x;
    }
    const double mean = sum / count;
    expect_near(mean, 0.0, 0.01, "normal deviates have zero mean");
    expect_near(std::sqrt(squares / count - mean * mean), 1.0, 0.01, "normal deviates have unit sigma");
    expect(same && different, "one seed repeats its deviates, another does not");
}

// The pad is held at +200 mV DC, so every bit decides 1 once the front end
// is valid. Before that the summer carries noise only, here zero, which
// the data slicer reads as 0.
void test_core_timing()
{
    Params params = read_params(cases + "/eye_front.params");
    params.cold_settle_us = 0.05;
    params.bias_settle_ns = 20.0;
    CoreOptions options;
    options.phase_ps = 45.0;
    options.noise = false;
    options.jitter = false;
    Core core(params, options);

    std::vector<double> pad(200000, 0.2);
    core.feed(core.first_needed(), pad.data(), pad.size());
    Controls on;
    on.pd = false;
    Controls off;
    off.pd = true;

    // pd falls at word 0 and the cold wait ends at 50 ns, so the first
    // valid bit is number 625 (50 ns at 80 ps, sampled 45 ps in).
    std::int64_t first_one = -1;
    for (int w = 0; w < 100; ++w) {
        const Word word = core.step(on);
        for (int b = 0; b < 8 && first_one < 0; ++b)
            if ((word.q >> b) & 1)
                first_one = 8 * w + b;
    }
    expect(first_one == 625, "front end invalid until cold_settle_us after power-up (first 1 at bit " +
                                 std::to_string(first_one) + ")");

    // power down, then up at word 200: invalid for 20 ns = 250 bits
    for (int w = 100; w < 200; ++w) {
        const Word held = core.step(off);
        if (w == 100)
            expect(held.q == 0xff, "q holds while pd is set");
    }
    first_one = -1;
    for (int w = 200; w < 260; ++w) {
        const Word word = core.step(on);
        for (int b = 0; b < 8 && first_one < 0; ++b)
            if ((word.q >> b) & 1)
                first_one = 8 * w + b;
    }
    expect(first_one == 1600 + 250, "front end invalid for bias_settle_ns after pd falls (first 1 at bit " +
                                        std::to_string(first_one) + ")");

    // Cal cuts the pads off, so each summer reads its path_offset_cal. The
    // even data slicer of offset -5 mV sees +2 mV and the odd one of +5 mV
    // sees -8 mV.
    params.slicer_offset_mv = {-5.0, 5.0, 0.0, 0.0};
    params.path_offset_cal_mv = {-3.0, -3.0};
    params.path_offset_data_mv = {140.0, 120.0};
    CoreOptions settled = options;
    settled.settled = true;
    Core calibrating(params, settled);
    std::vector<double> low(20000, -0.2);
    calibrating.feed(calibrating.first_needed(), low.data(), low.size());
    Controls cal;
    cal.pd = false;
    cal.cal = true;
    const Word word = calibrating.step(cal);
    expect(word.q == 0x55, "cal: even slicer at -5 mV reads path_offset_cal -3 mV as 1, odd at +5 mV as 0");

    // In data mode the pads give -130 mV, to which the even summer adds
    // 140 mV and the odd one 120 mV.
    Controls data;
    data.pd = false;
    const Word word_data = calibrating.step(data);
    expect(word_data.q == 0x55, "data: each summer adds its own path_offset_data (+15 mV even, -15 mV odd)");

    // a garbled or missing stretch of the pad waveform is an error, never a default
    Core strict(params, settled);
    std::vector<double> garbled(2000, 0.1);
    garbled[1500] = std::nan("");
    expect_error([&] { strict.feed(strict.first_needed(), garbled.data(), garbled.size()); }, "is not finite",
                 "a pad sample that is not a number fails");
    Core short_fed(params, settled);
    short_fed.feed(short_fed.first_needed(), garbled.data(), 40);
    expect_error([&] { short_fed.step(on); }, "were not fed", "a word past the pad samples fed fails");
}

// -----------------------------------------------------------------------------
// Eyes
// -----------------------------------------------------------------------------
void test_known_eyes()
{
    const Params params = read_params(cases + "/eye_front.params");
    const Pulse pulse = trapezoid_pulse(params, 0.2, 10.0);
    const auto bits = prbs7_bits(5, 620);
    auto eye_at = [&](const Params& p, int h1, int h2) {
        Codes codes;
        codes.h1 = h1;
        codes.h2 = h2;
        return measure_model_eye(p, pulse, bits, 1000.0, codes, 45.0);
    };

    // 2 (h0 - |h1| - |h2|) without the taps
    const ModelEye off = eye_at(params, 0, 0);
    expect_near(off.even.height, 140.0, 0.5, "eye without taps: 2 (100 - 20 - 10) mV, even");
    expect_near(off.odd.height, 140.0, 0.5, "eye without taps: 2 (100 - 20 - 10) mV, odd");
    expect_near(eye_at(params, 10, 0).worst.height, 180.0, 0.5, "h1 alone: 2 (100 - 10) mV");
    expect_near(eye_at(params, -10, 0).worst.height, 100.0, 0.5, "h1 of the wrong sign: 2 (100 - 40 - 10) mV");

    const ModelEye full = eye_at(params, 10, 10);
    expect_near(full.even.height, 200.0, 0.5, "both taps: 2 h0, even");
    expect_near(full.odd.height, 200.0, 0.5, "both taps: 2 h0, odd");
    expect(full.worst.width_ui > 0.95 && full.worst.width_ui <= 1.0,
           "both taps: width near 1 UI (got " + std::to_string(full.worst.width_ui) + ")");
    expect(full.worst.height == std::min(full.even.height, full.odd.height) &&
               full.worst.width_ui == std::min(full.even.width_ui, full.odd.width_ui),
           "worse eye: the lower height and the narrower width, each of its own summer");
    expect_near(full.even.centre, 0.0, 2.0, "both taps: centre on the sampling instant");
    expect(full.folded == 620 - 24 - 4, "bits folded: all but the first 24 and the last 4");
    expect_near(full.height_1e12, 200.0, 1e-9, "1e-12 estimate without noise or jitter equals the eye");
    Codes taps;
    taps.h1 = 10;
    taps.h2 = 10;
    Spread spread;
    spread.noise_mv = 1.0;
    spread.rj_ps = 2.0;
    expect_near(measure_model_eye(params, pulse, bits, 1000.0, taps, 45.0, spread).height_1e12, 200.0 - 2.0 * 7.034,
                1e-6, "1e-12 estimate on a flat eye top: 2 h0 - 2 Q noise, the jitter inside the flat");
    spread.rj_ps = 6.0;
    const double wide_rj = measure_model_eye(params, pulse, bits, 1000.0, taps, 45.0, spread).height_1e12;
    expect(wide_rj < 200.0 - 2.0 * 7.034 - 1.0, "1e-12 estimate falls once Q rj reaches past the flat top");

    // dual Dirac: dj / 2 widens the window as Q rj does
    spread.rj_ps = 2.0;
    spread.dj_ps_pp = 2.0 * 7.034 * 4.0;
    expect_near(measure_model_eye(params, pulse, bits, 1000.0, taps, 45.0, spread).height_1e12, wide_rj, 1e-9,
                "1e-12 estimate: dj / 2 + Q rj of 2 ps equals Q rj of 6 ps");

    // a path offset moves the levels, never the eye
    Params shifted = params;
    shifted.path_offset_data_mv = {20.0, -20.0};
    const ModelEye moved = eye_at(shifted, 10, 10);
    expect_near(moved.even.height, 200.0, 0.5, "path offset: even eye keeps its height");
    expect_near(moved.odd.height, 200.0, 0.5, "path offset: odd eye keeps its height");

    // each summer reads its own DC table: the odd one at half the even's gain
    Params halved = params;
    for (double& v : halved.dc_out_odd_mv)
        v *= 0.5;
    const ModelEye split = eye_at(halved, 10, 10);
    expect_near(split.even.height, 200.0, 0.5, "odd table halved: even eye keeps 2 h0");
    expect_near(split.odd.height, 70.0, 0.5,
                "odd table halved: odd eye 2 (50 - |10 - 20| - |5 - 10|), the taps sized for the even summer");

    // A kick of -10 mV after a 1 (+10 after a 0) through the whole fold
    // closes the even eye by 20 mV and leaves the odd one.
    Params kicked = params;
    kicked.kick_from_ps = -40.0;
    kicked.kick_dt_ps = 80.0;
    kicked.kick_even_mv = {-10.0, -10.0};
    kicked.kick_odd_mv = {0.0, 0.0};
    const ModelEye kick = eye_at(kicked, 10, 10);
    expect_near(kick.even.height, 180.0, 0.5, "kick: even eye 2 (h0 - 10)");
    expect_near(kick.odd.height, 200.0, 0.5, "kick: odd eye without a kick keeps 2 h0");

    // With the limiting table the DFE takes 30 mV from the top level, which
    // the limiter has held near 51 mV: F(130 / 0.65) - 30.
    const Params limiting = read_params(cases + "/eye_limiting.params");
    const double f_top = 50.0 + (130.0 / 0.65 - 100.0) / 900.0 * 10.0;
    const double f_low = 50.0 + (70.0 / 0.65 - 100.0) / 900.0 * 10.0;
    expect_near(eye_at(limiting, 0, 0).worst.height, 2.0 * f_low, 0.05, "limiting: 2 F(70 / 0.65) without taps");
    expect_near(eye_at(limiting, 10, 10).worst.height, 2.0 * (f_top - 30.0), 0.05,
                "limiting: the taps overcorrect the limited top level, 2 (F(130 / 0.65) - 30)");
}

void test_eye_command()
{
    const Params params = read_params(cases + "/eye_front.params");
    write_pulse(scratch + "/eye_pulse.txt", trapezoid_pulse(params, 0.2, 10.0), params);
    {
        std::ofstream sent(scratch + "/sent.txt");
        for (int bit : prbs7_bits(5, 620))
            sent << bit << '\n';
    }
    const std::string common = "eye --params " + cases + "/eye_front.params --pulse " + scratch +
                               "/eye_pulse.txt --bits " + scratch + "/sent.txt --lead 1e-9 --phase-ps 45 ";
    Run run = run_tool(common + "--codes 10,10,40,0,0,0,0");
    expect(run.status == 0, "lrxmodel eye runs");
    expect_near(run.figures["eye_height_mv"], 200.0, 0.5, "lrxmodel eye: height");
    expect_near(run.figures["eye_height_odd_mv"], 200.0, 0.5, "lrxmodel eye: odd height");
    expect(run.figures["eye_width_ui"] > 0.95, "lrxmodel eye: width");
    expect(run.figures["bits"] == 620, "lrxmodel eye: bits read");

    const Run bad = run_tool(common + "--codes 10,10,40,0,0,0");
    expect(bad.status != 0 && bad.errors.find("seven codes") != std::string::npos, "six codes fail");
}

// -----------------------------------------------------------------------------
// Training through the tool
// -----------------------------------------------------------------------------
void test_train()
{
    const Params params = read_params(logic_cases + "/front_pol0.params");
    write_pulse(scratch + "/train_pulse.txt", trapezoid_pulse(params, 0.2, 10.0), params);
    const Run run = run_tool("train --params " + logic_cases + "/front_pol0.params --pulse " + scratch +
                             "/train_pulse.txt --seed 3 --trace " + scratch + "/trace.csv");
    expect(run.status == 0, "lrxmodel train runs" + (run.errors.empty() ? "" : ": " + run.errors));
    auto figure = [&](const char* name) { return run.figures.count(name) ? run.figures.at(name) : NAN; };
    expect_near(figure("h1_code"), 20.0, 2.0, "train: h1 cancels 40 mV at 2 mV a code");
    expect_near(figure("h2_code"), 16.0, 2.0, "train: h2 cancels 16 mV at 1 mV a code");
    expect_near(figure("dlev_code"), 48.0, 2.0, "train: dlev at 120 mV, 2.5 mV a code");
    expect_near(figure("trim_ee"), -12.0, 1.0, "train: trim_ee cancels +22.5 mV");
    expect_near(figure("sample_phase_ps"), 45.0, 2.0, "train: sampling instant at the eye centre");
    expect_near(figure("eye_height_mv"), 240.0, 3.0, "train: eye 2 h0 with trained taps");
    expect(figure("error_free_after_wake") == 1.0 && figure("wake_us") < 5.0, "train: wake error-free within 5 us");
    std::ifstream trace(scratch + "/trace.csv");
    std::string header;
    std::getline(trace, header);
    expect(header.rfind("time_us,rst,sleep,state,pd,cal", 0) == 0, "train: trace written");

    // L9: the threshold cannot reach the data level
    Run pinned = run_tool("train --params " + cases + "/front_thr_short.params --pulse " + scratch +
                                "/train_pulse.txt --seed 3");
    expect(pinned.status != 0 && pinned.figures["dlev_code"] == 63.0 &&
               pinned.errors.find("end of its range: dlev = 63") != std::string::npos,
           "train exits non-zero when dlev sits at the end of its range");
}

// -----------------------------------------------------------------------------
// h1 sweep of the logic bench
// -----------------------------------------------------------------------------
void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
}

// On a linear summer the eye at the instant peaks where h1 cancels the first
// post-cursor exactly, 40 mV at 2 mV a code, and sign-sign LMS lands there.
void test_h1_sweep()
{
    const std::string folder = scratch + "/h1_sweep";
    std::system(("rm -rf " + folder + " && mkdir -p " + folder).c_str());
    std::ifstream front(logic_cases + "/front_pol0.params");
    std::stringstream text;
    text << front.rdbuf();
    write_file(folder + "/front_pol0.params", text.str());
    const std::string common = "front front_pol0.params\npulse 0.2 10\nphase_ps 45\nseed 5\nscenario h1_sweep\n";
    write_file(folder + "/linear.case", common + "eye 4000 3\nexpect h1_optimum 20 1\nexpect h1_from_optimum 0 2\n"
                                                 "expect eye_optimum_mv 240 3\n");
    const Run run = run_tool("logic --cases " + folder);
    std::ifstream out(scratch + "/tool.out");
    std::string line;
    std::getline(out, line);
    expect(run.status == 0 && line.find(" pass ") != std::string::npos,
           "h1 sweep: optimum at 20 codes on a linear summer (" + line + ")");

    write_file(folder + "/no_eye.case", common + "expect h1_from_optimum 0 2\n");
    const Run bad = run_tool("logic --cases " + folder);
    expect(bad.status != 0 && bad.errors.find("needs an eye line") != std::string::npos,
           "h1 sweep: a case without an eye line fails");

    // a listed miss counts apart while it misses, and as a failure once it passes
    const auto counted = [&](const std::string& name) {
        std::ifstream out(scratch + "/tool.out");
        std::string text;
        while (std::getline(out, text))
            if (text.rfind(name + " = ", 0) == 0)
                return std::stod(text.substr(name.size() + 3));
        return -1.0;
    };
    std::system(("rm -f " + folder + "/*.case").c_str());
    const std::string listed = common + "eye 4000 3\nlisted_miss a deliberately wrong optimum\n";
    write_file(folder + "/listed.case", listed + "expect h1_optimum 25 1\n");
    const Run missing = run_tool("logic --cases " + folder);
    expect(missing.status == 0 && counted("failures") == 0.0 && counted("listed_misses") == 1.0,
           "listed miss: counted apart, no failure");
    write_file(folder + "/listed.case", listed + "expect h1_optimum 20 1\n");
    const Run passing = run_tool("logic --cases " + folder);
    expect(passing.status == 0 && counted("failures") == 1.0 && counted("listed_misses") == 0.0,
           "listed miss: a pass fails until it is taken off the list");
}

// reg_rdata is registered on wck, so a read takes one word clock and the
// polled state lags the sequencer by one
void test_register_reads()
{
    const Params params = read_params(logic_cases + "/front_pol0.params");
    Link link(params, trapezoid_pulse(params, 0.2, 10.0), LinkOptions{});
    link.set_reset(true);
    link.run_for(0.1);
    expect(link.read_register(reg::t_cold) == 0, "read: the port reads 0 while reset is held");
    link.set_reset(false);
    link.run_for(16 * link.word_us());

    const double before = link.now_us();
    expect(link.read_register(reg::t_cold) == 1024, "read: T_COLD default through the registered port");
    const double taken = link.now_us() - before;
    expect(taken > 0.0 && taken <= 2.0 * link.word_us() + 1e-9, "read: taken on the next rising edge of wck");
    link.write_register(reg::t_bias, 40);
    expect(link.read_register(reg::t_bias) == 40, "read: T_BIAS after a write");
    expect(link.state() == static_cast<int>(State::cold_wait), "read: state polled in the cold wait");

    // pd falls on the edge that enters the bias wait, and STATUS shows it on the next
    link.write_register(reg::t_cold, 1);
    const bool woke = link.run_until([](const LogicPins& pins) { return !pins.pd; }, 1.0);
    expect(woke && link.state() == static_cast<int>(State::cold_wait), "read: STATUS one word clock behind pd");
    link.run_until([&](const LogicPins&) { return link.state() != static_cast<int>(State::cold_wait); }, 0.01);
    expect(link.state() == static_cast<int>(State::bias_wait), "read: STATUS then in the bias wait");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::fprintf(stderr, "usage: lrxmodel_tests LRXMODEL CASES LOGIC_CASES SCRATCH\n");
        return 2;
    }
    tool = argv[1];
    cases = argv[2];
    logic_cases = argv[3];
    scratch = argv[4];

    return run_all([] {
        test_pattern();
        test_gaussian();
        test_core_timing();
        test_known_eyes();
        test_eye_command();
        test_parameter_files();
        test_register_reads();
        test_train();
        test_h1_sweep();
    });
}
