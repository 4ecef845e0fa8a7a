// =============================================================================
// lrxmeas.cpp    command-line front end of the measurement library
// =============================================================================
#include "check.hpp"
#include "dfe.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "fir.hpp"
#include "prbs.hpp"
#include "pulse.hpp"
#include "options.hpp"
#include "text.hpp"
#include "wave.hpp"

#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace lrx;

namespace {

const char* usage_text = R"(usage: lrxmeas COMMAND --option value ...

  prbs    --seed S --bits N --ui T --edge T --lead T --amp V --cm V
          --node-p NP --node-n NN --deck FILE --bits-out FILE
  pulse   --wave F --col A [--neg B] --bits FILE --lead T --ui T
          --from T --to T --taps J --step T
  eye     --wave F --col A [--neg B] --samples FILE --ui T --step T
  check   --wave F --clock C --data N1,N2,... --vth V --sent FILE
          --skip W --latency-max L
  energy  --wave F --cols I1,I2,... --names n1,n2,... --vdd V
          --from T --to T --bits N
  worst   --height H1,H2,... --width W1,W2,...
  sample  --wave F --col A [--neg B] --times FILE
  mean    --wave F --col A [--neg B] --from T --to T
  crossing --wave F --col A [--neg B] --level V --after T
          [--direction rising|falling|either]
  dfe-eye --wave F --col A [--neg B] --samples FILE --phase 0|1 --ui T
          --step T --tap1 MV --tap2 MV --feedback T [--iterations N]
  fir     --wave F --in X [--in-neg XN] --col A [--neg B] --step T
          --taps N --from T --to T [--ridge R] [--smooth S] --out FILE
  fir-check --wave F --in X [--in-neg XN] --col A [--neg B] --params FILE
          --samples FILE --offset V
  superpose --pulse FILE --bits FILE --lead T --ui T --wave F --col A [--neg B]
          --from T --to T --step T

Times in seconds, voltages in volts, DFE taps in mV. Results go to stdout as 'name = value'.
)";

// -----------------------------------------------------------------------------
// Options
// -----------------------------------------------------------------------------
class Options : public CommandOptions {
public:
    using CommandOptions::CommandOptions;

    double number(const std::string& name) const { return to_number(text(name), "--" + name); }

    long count(const std::string& name, long lowest) const
    {
        const long value = to_integer(text(name), "--" + name);
        if (value < lowest)
            throw MeasError("--" + name + " must be at least " + std::to_string(lowest));
        return value;
    }

    std::vector<std::string> list(const std::string& name) const
    {
        auto items = split_commas(text(name));
        for (const auto& item : items)
            if (item.empty())
                throw MeasError("--" + name + " has an empty item");
        return items;
    }
};

// a file written whole, or an error
void write_whole(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    if (!file)
        throw MeasError("cannot write " + path);
    file << text;
    file.close();
    if (!file)
        throw MeasError("writing " + path + " failed");
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print_count(const std::string& name, std::size_t value)
{
    std::printf("%s = %zu\n", name.c_str(), value);
}

Trace signal_of(const Waveform& wave, const Options& options)
{
    return wave.trace(options.text("col"), options.text("neg"));
}

// -----------------------------------------------------------------------------
// Commands
// -----------------------------------------------------------------------------
int run_prbs(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"seed", "bits", "ui", "edge", "lead", "amp", "cm", "node-p", "node-n", "deck", "bits-out"},
                          {"source"});
    const long seed = options.count("seed", 1);
    const long count = options.count("bits", 1);

    TxPattern pattern;
    pattern.ui = options.number("ui");
    pattern.edge = options.number("edge");
    pattern.lead = options.number("lead");
    pattern.amplitude = options.number("amp");
    pattern.common_mode = options.number("cm");
    pattern.node_p = options.text("node-p");
    pattern.node_n = options.text("node-n");
    if (!(pattern.amplitude > 0.0))
        throw MeasError("--amp must be positive");

    const auto bits = prbs7_bits(static_cast<int>(seed), static_cast<std::size_t>(count));

    // The deck is built in full before the file is opened, so a bad setting
    // leaves no partial deck behind.
    std::ostringstream sources;
    const std::string form = options.has("source") ? options.text("source") : "pwl";
    if (form != "pwl" && form != "expression")
        throw MeasError("--source must be pwl or expression, got '" + form + "'");
    write_tx_sources(sources, bits, pattern, form == "pwl" ? TxSource::pwl : TxSource::expression);
    write_whole(options.text("deck"), sources.str());

    std::ostringstream listing;
    for (int bit : bits)
        listing << bit << '\n';
    write_whole(options.text("bits-out"), listing.str());

    print_count("bits", bits.size());
    return 0;
}

int run_pulse(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "col", "bits", "lead", "ui", "from", "to", "taps", "step"}, {"neg"});
    const auto wave = Waveform::read(options.text("wave"));
    const auto bits = read_bits(options.text("bits"));

    PulseWindow window;
    window.lead = options.number("lead");
    window.ui = options.number("ui");
    window.from = options.number("from");
    window.to = options.number("to");
    window.step = options.number("step");
    window.taps = static_cast<int>(options.count("taps", 4));

    const auto fit = fit_pulse(signal_of(wave, options), bits, window);
    const int main = fit.main_index;
    print_count("main_index", static_cast<std::size_t>(main));
    print("tau_ps", fit.tau * 1e12);
    print("h0_mv", fit.at(main) * 1e3);
    print("hm1_mv", fit.at(main - 1) * 1e3);
    print("h1_mv", fit.at(main + 1) * 1e3);
    print("h2_mv", fit.at(main + 2) * 1e3);
    print("h3_mv", fit.at(main + 3) * 1e3);
    print("margin_mv", fit.margin * 1e3);
    print("offset_mv", fit.offset * 1e3);
    print("fit_rms_mv", fit.fit_rms * 1e3);
    print_count("samples", fit.samples);
    return 0;
}

int run_eye(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "col", "samples", "ui", "step"}, {"neg"});
    const auto wave = Waveform::read(options.text("wave"));
    const auto instants = read_instants(options.text("samples"));
    const auto eye = measure_eye(signal_of(wave, options), instants, options.number("ui"), options.number("step"));
    print("height_mv", eye.height * 1e3);
    print("width_ui", eye.width_ui);
    print("centre_ps", eye.centre * 1e12);
    print("height_at_zero_mv", eye.height_at_zero * 1e3);
    print_count("ones", static_cast<std::size_t>(eye.ones));
    print_count("zeros", static_cast<std::size_t>(eye.zeros));
    return 0;
}

int run_check(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "clock", "data", "vth", "sent", "skip", "latency-max"}, {});
    const auto wave = Waveform::read(options.text("wave"));
    const auto sent = read_bits(options.text("sent"));

    std::vector<Trace> data;
    for (const auto& name : options.list("data"))
        data.push_back(wave.trace(name));

    BitCheckSettings settings;
    settings.threshold = options.number("vth");
    settings.skip_words = static_cast<std::size_t>(options.count("skip", 0));
    settings.latency_max = static_cast<std::size_t>(options.count("latency-max", 0));

    const auto result = check_bits(wave.trace(options.text("clock")), data, sent, settings);
    print_count("errors", result.errors);
    print_count("bits", result.bits);
    print_count("latency_bits", result.latency);
    print_count("words", result.words);
    print_count("bits_expected", result.bits_expected);
    return 0;
}

int run_energy(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "cols", "names", "vdd", "from", "to", "bits"}, {});
    const auto wave = Waveform::read(options.text("wave"));
    const auto columns = options.list("cols");
    const auto names = options.list("names");
    if (columns.size() != names.size())
        throw MeasError("--cols has " + std::to_string(columns.size()) + " items and --names " +
                        std::to_string(names.size()));
    std::set<std::string> seen;
    for (const auto& name : names) {
        if (name.find_first_not_of("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_") !=
            std::string::npos)
            throw MeasError("--names: '" + name + "' is not a plain word");
        if (!seen.insert(name).second)
            throw MeasError("--names: '" + name + "' appears twice");
    }
    const double vdd = options.number("vdd");
    const double from = options.number("from");
    const double to = options.number("to");
    const double bits = static_cast<double>(options.count("bits", 1));

    std::vector<double> per_bit;
    for (const auto& column : columns)
        per_bit.push_back(supplied_energy(wave.trace(column), vdd, from, to) / bits * 1e12);

    double total = 0.0;
    for (std::size_t i = 0; i < names.size(); ++i) {
        print("energy_" + names[i] + "_pj_per_bit", per_bit[i]);
        total += per_bit[i];
    }
    print("energy_pj_per_bit", total);
    return 0;
}

int run_worst(int argc, char** argv)
{
    const Options options(argc, argv, {"height", "width"}, {});
    const auto heights = options.list("height");
    const auto widths = options.list("width");
    if (heights.size() != widths.size())
        throw MeasError("--height has " + std::to_string(heights.size()) + " items and --width " +
                        std::to_string(widths.size()));
    std::vector<EyeFigure> eyes;
    for (std::size_t i = 0; i < heights.size(); ++i)
        eyes.push_back({to_number(heights[i], "--height"), to_number(widths[i], "--width")});
    const auto result = worst(eyes);
    print("height_mv", result.height);
    print("width_ui", result.width_ui);
    return 0;
}

// Lines 'sample TIME LABEL VALUE', which are not figures.
int run_sample(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "col", "times"}, {"neg"});
    const auto wave = Waveform::read(options.text("wave"));
    const auto signal = signal_of(wave, options);

    std::vector<std::string> lines;
    for_each_record(options.text("times"), "times", [&](const Record& record) {
        double t = 0.0;
        if (record.tokens.size() != 2 || !parse_number(record.tokens[0], t))
            throw MeasError(record.where + ": expected 'time label', got '" + record.line + "'");
        char text[256];
        std::snprintf(text, sizeof text, "sample %.12g %s %.9g\n", t, record.tokens[1].c_str(), signal.at(t));
        lines.push_back(text);
    });
    if (lines.empty())
        throw MeasError(options.text("times") + " holds no times");
    for (const auto& text : lines)
        std::fputs(text.c_str(), stdout);
    return 0;
}

int run_mean(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "col", "from", "to"}, {"neg"});
    const auto wave = Waveform::read(options.text("wave"));
    const double from = options.number("from");
    const double to = options.number("to");
    if (!(to > from))
        throw MeasError("mean: the window must end after it starts");
    const auto signal = signal_of(wave, options);
    signal.require_span(from, to, "mean");
    if (signal.points_within(from, to) < 2)
        throw MeasError("mean: fewer than two of the file's own points lie in the window");
    print("mean", signal.integral(from, to) / (to - from));
    return 0;
}

int run_crossing(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "col", "level", "after"}, {"neg", "direction"});
    const std::string word = options.has("direction") ? options.text("direction") : "either";
    const std::map<std::string, Direction> directions = {
        {"rising", Direction::rising}, {"falling", Direction::falling}, {"either", Direction::either}};
    if (!directions.count(word))
        throw MeasError("--direction must be rising, falling or either, not '" + word + "'");
    const double level = options.number("level");
    const double after = options.number("after");
    const auto wave = Waveform::read(options.text("wave"));
    const auto signal = signal_of(wave, options);

    const auto time = signal.first_crossing(level, after, directions.at(word));
    if (!time) {
        char text[160];
        std::snprintf(text, sizeof text, "no %s crossing of %.6g V between %.6g s and the end at %.6g s",
                      word == "either" ? "level" : word.c_str(), level, after, signal.end());
        throw MeasError(text);
    }
    std::printf("time = %.12g\n", *time);
    return 0;
}

int run_dfe_eye(int argc, char** argv)
{
    const Options options(argc, argv,
                          {"wave", "col", "samples", "phase", "ui", "step", "tap1", "tap2", "feedback"},
                          {"neg", "iterations"});
    DfeSetting setting;
    setting.phase = static_cast<int>(options.count("phase", 0));
    setting.ui = options.number("ui");
    setting.step = options.number("step");
    setting.tap1 = options.number("tap1") * 1e-3;
    setting.tap2 = options.number("tap2") * 1e-3;
    setting.feedback = options.number("feedback");
    if (options.has("iterations"))
        setting.iterations = static_cast<int>(options.count("iterations", 0));

    const auto wave = Waveform::read(options.text("wave"));
    const auto bits = read_instants(options.text("samples"));
    const auto result = predict_dfe_eye(signal_of(wave, options), bits, setting);
    print("shift_ps", result.shift * 1e12);
    print("height_mv", result.eye.height * 1e3);
    print("width_ui", result.eye.width_ui);
    print("centre_ps", result.eye.centre * 1e12);
    print_count("iterations", static_cast<std::size_t>(result.iterations));
    return 0;
}

int run_fir(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "in", "col", "step", "taps", "from", "to", "out"},
                          {"in-neg", "neg", "ridge", "smooth"});
    FirWindow window;
    window.step = options.number("step");
    window.taps = static_cast<int>(options.count("taps", 2));
    window.from = options.number("from");
    window.to = options.number("to");
    window.ridge = options.has("ridge") ? options.number("ridge") : 1e-6;
    window.smooth = options.has("smooth") ? options.number("smooth") : 1e-2;

    const auto wave = Waveform::read(options.text("wave"));
    const auto fit = fit_fir(wave.trace(options.text("in"), options.text("in-neg")), signal_of(wave, options), window);

    // The file is built in full before it is opened, as the prbs deck is.
    std::ostringstream text;
    text.precision(9);
    text << "fe_dt_ps " << window.step * 1e12 << "\nfe_fir";
    for (double h : fit.taps)
        text << ' ' << h;
    text << '\n';
    write_whole(options.text("out"), text.str());

    print("gain", fit.gain);
    print("offset_mv", fit.offset * 1e3);
    print("fit_rms_mv", fit.fit_rms * 1e3);
    print("output_rms_mv", fit.output_rms * 1e3);
    print_count("peak_index", static_cast<std::size_t>(fit.peak_index));
    print("tail_ratio", fit.tail);
    print_count("samples", fit.samples);
    return 0;
}

int run_fir_check(int argc, char** argv)
{
    const Options options(argc, argv, {"wave", "in", "col", "params", "samples", "offset"}, {"in-neg", "neg"});
    const auto front = read_front_end(options.text("params"));
    const double offset = options.number("offset");
    const auto wave = Waveform::read(options.text("wave"));
    const auto instants = read_instants(options.text("samples"));
    const auto result = compare_front_end(front, wave.trace(options.text("in"), options.text("in-neg")),
                                          signal_of(wave, options), instants, offset);
    print("error_rms_mv", result.rms * 1e3);
    print("error_worst_mv", result.worst * 1e3);
    std::printf("worst_time = %.12g\n", result.worst_time);
    print("signal_rms_mv", result.signal_rms * 1e3);
    print_count("samples", result.samples);
    return 0;
}

int run_superpose(int argc, char** argv)
{
    const Options options(argc, argv, {"pulse", "bits", "lead", "ui", "wave", "col", "from", "to", "step"}, {"neg"});
    const auto pulse = Waveform::read(options.text("pulse")).trace("pad");
    const auto bits = read_bits(options.text("bits"));
    const auto wave = Waveform::read(options.text("wave"));
    const auto result = compare_pulse_sum(pulse, bits, options.number("lead"), options.number("ui"),
                                          signal_of(wave, options), options.number("from"), options.number("to"),
                                          options.number("step"));
    print("error_rms_mv", result.rms * 1e3);
    print("error_worst_mv", result.worst * 1e3);
    std::printf("worst_time = %.12g\n", result.worst_time);
    print("signal_rms_mv", result.signal_rms * 1e3);
    print_count("samples", result.samples);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<int(int, char**)>> commands = {
        {"prbs", run_prbs},   {"pulse", run_pulse}, {"eye", run_eye},     {"check", run_check},
        {"energy", run_energy}, {"worst", run_worst}, {"sample", run_sample}, {"mean", run_mean},
        {"crossing", run_crossing}, {"dfe-eye", run_dfe_eye}, {"fir", run_fir},
        {"fir-check", run_fir_check}, {"superpose", run_superpose},
    };
    if (argc < 2 || commands.find(argv[1]) == commands.end()) {
        if (argc >= 2 && std::string(argv[1]) == "help") {
            std::fputs(usage_text, stdout);
            return 0;
        }
        std::fputs(usage_text, stderr);
        if (argc >= 2)
            std::fprintf(stderr, "lrxmeas: unknown command '%s'\n", argv[1]);
        return 2;
    }
    try {
        return commands.at(argv[1])(argc, argv);
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::fprintf(stderr, "lrxmeas %s: %s\n", argv[1], error.what());
        return 1;
    }
}
