// =============================================================================
// margin_tests.cpp    bathtub and sensitivity commands on a synthetic front end
// =============================================================================
#include "cases.hpp"
#include "params.hpp"
#include "tally.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace lrx;
using namespace lrx::tally;

namespace {

std::string tool;
std::string logic_cases;
std::string scratch;

// -----------------------------------------------------------------------------
// Tool runs
// -----------------------------------------------------------------------------
struct Run {
    int status = -1;
    std::map<std::string, double> figures;
    std::string errors;

    double figure(const std::string& name) const { return figures.count(name) ? figures.at(name) : NAN; }
};

Run run_tool(const std::string& arguments)
{
    const std::string out = scratch + "/margin.out";
    const std::string err = scratch + "/margin.err";
    const int raw = std::system((tool + " " + arguments + " >" + out + " 2>" + err).c_str());
    Run run;
    run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    std::ifstream results(out);
    std::string line;
    while (std::getline(results, line)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value = 0.0;
        if (fields >> name >> equals >> value && equals == "=")
            run.figures[name] = value;
    }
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

std::string front()
{
    return logic_cases + "/front_pol0.params";
}

std::string pulse_file()
{
    return scratch + "/margin_pulse.txt";
}

// -----------------------------------------------------------------------------
// Bathtub
// -----------------------------------------------------------------------------
// The polarity 0 front end with a 0.2 V trapezoid has a flat eye top of
// 2 h0 = 240 mV around the trained phase, less 1 mV of noise at the tails
// of 10 000 samples a phase.
void test_bathtub()
{
    const Run trained = run_tool("train --params " + front() + " --pulse " + pulse_file() + " --seed 3");
    expect(trained.status == 0, "train runs on the polarity 0 front end");
    char codes[96];
    std::snprintf(codes, sizeof codes, "%.0f,%.0f,%.0f,%.0f,%.0f,%.0f,%.0f", trained.figure("h1_code"),
                  trained.figure("h2_code"), trained.figure("dlev_code"), trained.figure("trim_de"),
                  trained.figure("trim_do"), trained.figure("trim_ee"), trained.figure("trim_eo"));
    const double phase = trained.figure("sample_phase_ps");

    const std::string common = "bathtub --params " + front() + " --pulse " + pulse_file() + " --seed 3 --bits 20000 " +
                               "--codes " + codes;
    const std::string csv = scratch + "/bathtub.csv";
    const Run run = run_tool(common + " --from-ps 0 --to-ps 90 --step-ps 2.5 --out " + csv);
    expect(run.status == 0, "lrxmodel bathtub runs" + (run.status == 0 ? "" : ": " + run.errors));
    expect_near(run.figure("bathtub_peak_ps"), phase, 2.5, "bathtub: peak at the trained phase");
    expect_near(run.figure("bathtub_centre_ps"), phase, 2.5, "bathtub: opening centred on the trained phase");
    expect_near(run.figure("bathtub_peak_mv"), 240.0 - 2.0 * 4.0, 4.0, "bathtub: top near 2 h0 less the noise tails");
    expect(run.figure("bathtub_width_ps") > 60.0 && run.figure("bathtub_width_ps") < 80.0,
           "bathtub: open for most of the UI (" + std::to_string(run.figure("bathtub_width_ps")) + " ps)");

    std::ifstream rows(csv);
    std::string header, line;
    std::getline(rows, header);
    int count = 0;
    double first_even = NAN, last_odd = NAN;
    while (std::getline(rows, line)) {
        double phase_ps = 0.0, even = 0.0, odd = 0.0;
        if (std::sscanf(line.c_str(), "%lf,%lf,%lf", &phase_ps, &even, &odd) == 3) {
            if (count == 0)
                first_even = even;
            last_odd = odd;
            ++count;
        }
    }
    expect(header == "phase_ps,eye_height_even_mv,eye_height_odd_mv" && count == 37,
           "bathtub: one csv row per instant (" + std::to_string(count) + ")");
    expect(first_even < 0.0 && last_odd < 0.0, "bathtub: closed at both ends of the scan");

    const Run cut = run_tool(common + " --from-ps 30 --to-ps 60 --step-ps 2.5");
    expect(cut.status != 0 && cut.errors.find("still open") != std::string::npos,
           "bathtub: a scan that ends inside the eye fails");
    const Run lone = run_tool(common + " --from-ps 30");
    expect(lone.status != 0 && lone.errors.find("go together") != std::string::npos,
           "bathtub: --from-ps without --to-ps fails");
}

// -----------------------------------------------------------------------------
// Sensitivity
// -----------------------------------------------------------------------------
// Taps and threshold scale with the swing, so the front end fails only when
// 2 h0 f no longer clears 1 mV of noise over 200 000 bits (about 9 mV) and
// the residues of the trim and tap steps, near f = 0.05.
void test_sensitivity()
{
    const Run run = run_tool("sensitivity --params " + front() + " --pulse " + pulse_file() +
                             " --seed 3 --bits 200000");
    expect(run.status == 0, "lrxmodel sensitivity runs" + (run.status == 0 ? "" : ": " + run.errors));
    const double found = run.figure("sensitivity_fraction");
    expect(found > 0.03 && found <= 0.1, "sensitivity: fraction near 0.05 (" + std::to_string(found) + ")");
    expect_near(run.figure("sensitivity_mvppd"), 450.0 * found, 1e-6, "sensitivity: mVppd of the bench's 0.45 Vppd");
    expect(run.figure("errors") == 0.0 && run.figure("bits") == 200000.0, "sensitivity: error-free at the swing found");
    expect_near(run.figure("fraction_step_below"), found - 0.02, 1e-9, "sensitivity: one 2 % step below");
    expect(run.figure("errors_step_below") > 0.0 || run.figure("trained_step_below") == 0.0,
           "sensitivity: errors or no training one step below");

    // every trial at or above the swing found passed, every one below failed
    std::istringstream lines(run.errors);
    std::string line;
    int trials = 0;
    bool monotonic = true;
    while (std::getline(lines, line)) {
        double fraction = 0.0;
        int declared = 0, trained = 0;
        long long errors = 0, bits = 0;
        if (std::sscanf(line.c_str(), "lrxmodel: swing %lf: declared %d, trained %d, %lld errors in %lld bits",
                        &fraction, &declared, &trained, &errors, &bits) != 5)
            continue;
        ++trials;
        const bool passes = trained && errors == 0 && bits == 200000;
        monotonic = monotonic && passes == (fraction >= found - 1e-9);
    }
    expect(trials == run.figure("trials") && trials >= 7, "sensitivity: every trial reported");
    expect(monotonic, "sensitivity: passes above the swing found and fails below it");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: lrxmargin_tests LRXMODEL LOGIC_CASES SCRATCH\n");
        return 2;
    }
    tool = argv[1];
    logic_cases = argv[2];
    scratch = argv[3];

    return run_all([] {
        const Params params = read_params(front());
        write_pulse(pulse_file(), trapezoid_pulse(params, 0.2, 10.0), params);
        test_bathtub();
        test_sensitivity();
    });
}
