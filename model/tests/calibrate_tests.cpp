// =============================================================================
// calibrate_tests.cpp    trim search of the logic alone, known offsets
// =============================================================================
#include "calibrate.hpp"
#include "params.hpp"
#include "tally.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <string>

using namespace lrx;
using namespace lrx::tally;

namespace {

std::string tool;     // the lrxmodel executable
std::string scratch;  // files written here, under the build tree

// step_mv a code
std::array<double, 64> linear_table(double step_mv)
{
    std::array<double, 64> table{};
    for (int code = -32; code < 32; ++code)
        table[static_cast<std::size_t>(code + 32)] = step_mv * code;
    return table;
}

std::string write_table(const std::string& name, const std::array<double, 64>& table)
{
    const std::string path = scratch + "/" + name;
    std::ofstream file(path);
    file << "trim_mv";
    for (double value : table)
        file << ' ' << value;
    file << '\n';
    return path;
}

struct Run {
    int status = -1;
    std::map<std::string, double> figures;
};

Run run_tool(const std::string& arguments)
{
    const std::string out = scratch + "/calibrate.out";
    const int raw = std::system((tool + " calibrate " + arguments + " >" + out + " 2>" + scratch + "/calibrate.err").c_str());
    Run run;
    run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    std::ifstream results(out);
    std::string name, equals;
    double value = 0.0;
    while (results >> name >> equals >> value)
        run.figures[name] = value;
    return run;
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------
// Every offset lies inside the range, so each slicer ends within one step of
// its offset, and nothing is flagged.
void test_in_range()
{
    for (const double step : {1.9, -1.9}) {
        CalibrationSetup setup;
        setup.trim_mv = linear_table(step);
        setup.cal_mv = {12.3, -20.1, 45.0, 0.4};
        const Calibration result = calibrate(setup);
        const char* sign = step > 0.0 ? " (rising table)" : " (falling table, POL trim set)";
        expect(!result.cal_fail, std::string("offsets within range: no failure") + sign);
        for (std::size_t s = 0; s < 4; ++s) {
            const double left = setup.cal_mv[s] - step * result.trim[s];
            expect(std::fabs(left) <= std::fabs(step) && !result.failed[s],
                   "slicer " + std::to_string(s) + " ends within one step, code " + std::to_string(result.trim[s]) +
                       ", " + std::to_string(left) + " mV left" + sign);
        }
    }

    CalibrationSetup noisy;
    noisy.trim_mv = linear_table(1.9);
    noisy.cal_mv = {30.0, -30.0, 5.0, -5.0};
    noisy.noise_mv = 1.0;
    noisy.seed = 7;
    const Calibration result = calibrate(noisy);
    bool close = !result.cal_fail;
    for (std::size_t s = 0; s < 4; ++s)
        close = close && std::fabs(noisy.cal_mv[s] - 1.9 * result.trim[s]) <= 2.0 * 1.9;
    expect(close, "1 mV rms of noise: every slicer within two steps, no failure");
}

// The error even slicer sits 80 mV off, past the 60 mV reach of the trim, and
// the data odd slicer 70 mV the other way.
void test_out_of_range()
{
    CalibrationSetup setup;
    setup.trim_mv = linear_table(1.9);
    setup.cal_mv = {3.0, -70.0, 80.0, 0.0};
    const Calibration result = calibrate(setup);
    expect(result.cal_fail, "offsets past the range: calibration flags a failure");
    expect(result.failed[1] && result.failed[2] && !result.failed[0] && !result.failed[3],
           "the two slicers past the range, and only those, are flagged");
    expect(result.trim[1] == -32 && result.trim[2] == 31, "flagged slicers end at the ends of the range");
}

void test_tool()
{
    const std::string table = write_table("trim_table.txt", linear_table(1.9));
    Run run = run_tool("--trim " + table + " --cal-mv 12.3,-20.1,45,0.4");
    expect(run.status == 0 && run.figures.count("trim_eo") && run.figures["cal_fail"] == 0.0,
           "lrxmodel calibrate runs and prints the codes");
    // Each search stops at the first code past its offset.
    expect(run.figures["trim_de"] == 7.0 && run.figures["trim_do"] == -11.0 && run.figures["trim_ee"] == 24.0,
           "lrxmodel calibrate: codes 7, -11, 24 for 12.3, -20.1 and 45 mV");

    run = run_tool("--trim " + table + " --cal-mv 3,-70,80,0");
    expect(run.status == 0 && run.figures["cal_fail"] == 1.0 && run.figures["fail_ee"] == 1.0,
           "lrxmodel calibrate: a flagged failure is a result, cal_fail = 1");

    run = run_tool("--trim " + scratch + "/absent.txt --cal-mv 0,0,0,0");
    expect(run.status != 0 && run.figures.empty(), "lrxmodel calibrate fails on a missing table");
    run = run_tool("--trim " + table + " --cal-mv 0,0,0");
    expect(run.status != 0 && run.figures.empty(), "lrxmodel calibrate fails on three offsets");
    auto flat = linear_table(1.9);
    flat[40] = flat[39];
    run = run_tool("--trim " + write_table("flat_table.txt", flat) + " --cal-mv 0,0,0,0");
    expect(run.status != 0 && run.figures.empty(), "lrxmodel calibrate fails on a table that does not rise throughout");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: calibrate_tests LRXMODEL SCRATCH\n");
        return 2;
    }
    tool = argv[1];
    scratch = argv[2];
    return run_all([] {
        test_in_range();
        test_out_of_range();
        test_tool();
    });
}
