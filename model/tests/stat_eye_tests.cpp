// =============================================================================
// stat_eye_tests.cpp    statistical eye on pulses with known cursors
// =============================================================================
#include "cases.hpp"
#include "params.hpp"
#include "stat_eye.hpp"
#include "tally.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <vector>

using namespace lrx;
using namespace lrx::tally;

namespace {

std::string cases;  // committed model inputs

// -----------------------------------------------------------------------------
// Gaussian tail
// -----------------------------------------------------------------------------
// Q such that a Gaussian tail beyond Q sigma holds p
double tail_q(double p)
{
    double low = 0.0, high = 40.0;
    for (int k = 0; k < 200; ++k) {
        const double middle = 0.5 * (low + high);
        (0.5 * std::erfc(middle / std::sqrt(2.0)) > p ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// -----------------------------------------------------------------------------
// Pulses
// -----------------------------------------------------------------------------
constexpr double ui = 80.0;
constexpr double step = 10.0;
constexpr double main_ps = 400.0;  // sampling instant of the main cursor

// Cursor k at main_ps + k ui, straight lines between them, 12 UI long.
SummerResponse spikes(const std::map<int, double>& cursors)
{
    SummerResponse summer;
    summer.ui_ps = ui;
    summer.dt_ps = step;
    summer.mv.assign(97, 0.0);
    const auto per_ui = static_cast<int>(ui / step);
    for (const auto& [k, mv] : cursors)
        summer.mv[static_cast<std::size_t>(main_ps / step + k * per_ui)] = mv;
    return summer;
}

double mass_at(const Density& density, double mv)
{
    const double position = (mv - density.first_mv) / density.bin_mv;
    const auto i = static_cast<long>(std::lround(position));
    if (std::fabs(position - static_cast<double>(i)) > 1e-6 || i < 0 ||
        i >= static_cast<long>(density.mass.size()))
        return -1.0;
    return density.mass[static_cast<std::size_t>(i)];
}

StatSettings quiet()
{
    StatSettings settings;
    settings.bin_mv = 0.5;
    return settings;
}

// -----------------------------------------------------------------------------
// Distributions
// -----------------------------------------------------------------------------
void test_isi_density()
{
    const Density two = isi_density({10.0, 4.0}, 0.5);
    expect_near(two.total(), 1.0, 1e-12, "two cursors: the density holds all the mass");
    bool four = true;
    for (double level : {-14.0, -6.0, 6.0, 14.0})
        four = four && std::fabs(mass_at(two, level) - 0.25) < 1e-12;
    expect(four, "two cursors of 10 and 4 mV give four equally likely levels at +-6 and +-14 mV");

    const Density several = isi_density({7.5, -3.0, 2.5, 1.0}, 0.5);
    expect_near(several.lowest(), -14.0, 1e-9, "the lowest level is minus the sum of |c_k|");
    expect_near(several.highest(), 14.0, 1e-9, "the highest level is the sum of |c_k|");
    expect_near(mass_at(several, -14.0), 1.0 / 16.0, 1e-12, "the worst pattern of four cursors has probability 1/16");
}

void test_levels()
{
    const SummerResponse summer = spikes({{-1, 6.0}, {0, 100.0}, {1, 20.0}});
    const LevelDensities levels = levels_at(summer, main_ps, 0.5, -150.0, 150.0);
    bool ones = true, zeros = true;
    for (double level : {74.0, 86.0, 114.0, 126.0}) {
        ones = ones && std::fabs(mass_at(levels.ones, level) - 0.25) < 1e-12;
        zeros = zeros && std::fabs(mass_at(levels.zeros, -level) - 0.25) < 1e-12;
    }
    expect(ones, "a pre- and a post-cursor put the ones at 100 +- 20 +- 6 mV, a quarter each");
    expect(zeros, "and the zeros at their mirror image");
}

// -----------------------------------------------------------------------------
// Heights
// -----------------------------------------------------------------------------
void test_worst_case()
{
    const SummerResponse summer = spikes({{-1, 3.0}, {0, 100.0}, {1, 20.0}, {2, -10.0}, {3, 5.0}});
    expect_near(worst_case_height(summer, main_ps), 124.0, 1e-9, "worst case is 2 (c0 - sum |c_k|)");
    const StatEye eye = statistical_eye(summer, quiet(), main_ps);
    expect_near(eye.centre_height_mv, 124.0, 1e-6,
                "with four cursors every pattern is likelier than 1e-12, so the 1e-12 eye is the worst case");
    expect(eye.cursors == 13, "every UI of the pulse gives a cursor, 13 over its 12 UI");
}

void test_noise()
{
    const SummerResponse summer = spikes({{0, 100.0}});
    StatSettings settings = quiet();
    settings.noise_mv = 1.0;
    const double one = statistical_eye(summer, settings, main_ps).centre_height_mv;
    settings.noise_mv = 2.0;
    const double two = statistical_eye(summer, settings, main_ps).centre_height_mv;
    const double q = tail_q(1e-12);
    expect_near(one, 200.0 - 2.0 * q, 1e-3, "1 mV of noise takes 2 Q(1e-12) sigma off a clean eye");
    expect_near(one - two, 2.0 * q, 1e-3, "doubling the noise moves the 1e-12 height by 2 Q sigma");
}

void test_taps()
{
    StatSettings settings = quiet();
    SummerResponse summer = spikes({{0, 100.0}, {1, 20.0}, {2, -10.0}});
    summer.tap1_mv = -20.0;
    summer.tap2_mv = 10.0;
    summer.decision_ps = 20.0;
    expect_near(statistical_eye(summer, settings, main_ps).centre_height_mv, 200.0, 1e-6,
                "taps matched to h1 and h2 open the eye to 2 c0");

    SummerResponse flipped = spikes({{0, 100.0}, {1, 20.0}, {2, 10.0}});
    flipped.tap1_mv = -20.0;
    flipped.tap2_mv = 10.0;
    flipped.decision_ps = 20.0;
    expect_near(statistical_eye(flipped, settings, main_ps).centre_height_mv, 160.0, 1e-6,
                "h2 of the other sign doubles under its tap: 2 (100 - 20) mV");

    SummerResponse wrong = summer;
    wrong.tap1_mv = 20.0;
    expect_near(statistical_eye(wrong, settings, main_ps).centre_height_mv, 120.0, 1e-6,
                "a tap of the wrong sign adds to h1: 2 (100 - 40) mV");

    // The tap switches 20 ps after the instant and has 60 ps of the UI left,
    // so exp(-2) of its step is still missing, and b[n-3] holds it.
    SummerResponse slow = spikes({{0, 100.0}, {1, 20.0}});
    slow.tap1_mv = -20.0;
    slow.decision_ps = 20.0;
    slow.tap_tau_ps = 30.0;
    settings.bin_mv = 0.01;
    expect_near(statistical_eye(slow, settings, main_ps).centre_height_mv, 2.0 * (100.0 - 40.0 * std::exp(-2.0)),
                2.0 * settings.bin_mv, "a tap settling with tau 30 ps leaves 2 exp(-2) of h1, within a bin each side");
}

void test_transfer()
{
    SummerResponse summer = spikes({{0, 100.0}, {1, 20.0}});
    summer.in_mv = {-1000.0, -50.0, 50.0, 1000.0};
    summer.out_mv = {-50.0, -50.0, 50.0, 50.0};
    expect_near(statistical_eye(summer, quiet(), main_ps).centre_height_mv, 100.0, 1e-6,
                "a transfer flat beyond +-50 mV takes the whole sum, so h1 leaves the clipped eye at 100 mV");

    summer.out_mv = {50.0, -50.0, 50.0, 50.0};
    expect_error([&] { statistical_eye(summer, quiet(), main_ps); }, "rising", "a falling transfer throws");
}

void test_jitter()
{
    // a main cursor falling 2 mV per ps either side of its peak
    SummerResponse summer = spikes({{0, 100.0}});
    summer.mv[static_cast<std::size_t>(main_ps / step) - 1] = 80.0;
    summer.mv[static_cast<std::size_t>(main_ps / step) + 1] = 80.0;

    StatSettings settings = quiet();
    settings.dj_ps_pp = 4.0;
    expect_near(statistical_eye(summer, settings, main_ps).centre_height_mv, 192.0, 1e-6,
                "dj of 4 ps pp samples 2 ps off the peak, 96 mV");

    settings.dj_ps_pp = 0.0;
    settings.rj_ps = 0.5;
    const double want = 2.0 * (100.0 - 2.0 * 0.5 * tail_q(0.5e-12));
    const StatEye eye = statistical_eye(summer, settings, main_ps);
    expect_near(eye.centre_height_mv, want, 2.0 * 2.0 * settings.jitter_step_ps,
                "rj of 0.5 ps reaches Q(0.5e-12) sigma either side, within one time step");
    expect(eye.height_mv >= eye.centre_height_mv - 1e-9, "the best instant is at least as open as the given one");
}

void test_truncated()
{
    SummerResponse summer = spikes({{0, 100.0}, {1, 20.0}});
    summer.mv.back() = 1.0;
    expect_error([&] { statistical_eye(summer, quiet(), main_ps); }, "cut short",
                 "a pulse whose last UI holds 1 % of its peak throws");
    SummerResponse early = spikes({{0, 100.0}});
    early.mv.front() = -0.5;
    expect_error([&] { statistical_eye(early, quiet(), main_ps); }, "cut short",
                 "so does one whose first UI holds 0.5 %");
    SummerResponse within = spikes({{0, 100.0}});
    within.mv.back() = 0.05;
    expect_near(statistical_eye(within, quiet(), main_ps).tail_fraction, 5e-4, 1e-12,
                "a tail of 5e-4 of the peak is accepted and reported");
}

// -----------------------------------------------------------------------------
// Model
// -----------------------------------------------------------------------------
// eye_front.params with a 0.2 V trapezoid: main 100, h1 20 and h2 10 mV at
// the summer, taps of 2 and 1 mV a code, flat top from 10 to 80 ps.
void test_model()
{
    const Params params = read_params(cases + "/eye_front.params");
    const Pulse pulse = trapezoid_pulse(params, 0.2, 10.0);
    Codes codes;
    codes.h1 = 10;
    codes.h2 = 10;
    StatSettings settings;
    settings.scan_ps = 0.25 * params.ui_ps;
    const ModelStatEye matched = model_stat_eye(params, pulse, codes, 45.0, settings);
    expect_near(matched.height_mv, 200.0, 0.05, "model: taps at h1 = h2 = 10 open the eye to 200 mV");
    codes.h2 = -10;
    const ModelStatEye flipped = model_stat_eye(params, pulse, codes, 45.0, settings);
    expect_near(flipped.height_mv, 160.0, 0.05, "model: h2 of the other sign leaves 160 mV");

    // Taps off, the ISI's worst quarter (70 mV) meets 2 mV of noise.
    codes.h1 = 0;
    codes.h2 = 0;
    settings.noise_mv = 2.0;
    settings.rj_ps = 1.0;
    settings.dj_ps_pp = 4.0;
    settings.probability = 1e-4;
    settings.scan_ps = 0.0;
    const ModelStatEye stat = model_stat_eye(params, pulse, codes, 45.0, settings);
    const double want = 2.0 * (70.0 - 2.0 * tail_q(4.0 * settings.probability));
    expect_near(stat.height_mv, want, 0.05, "model: taps off, the 1e-4 eye is the worst quarter less Q(4e-4) sigma");
    const LongRun run = long_run(params, pulse, codes, 45.0, settings, 400000, 7);
    expect(run.tail_samples >= 9, "long run: 400 000 bits leave about 10 samples beyond each edge at 1e-4");
    expect_near(run.height_mv, stat.height_mv, 1.0, "long run of 400 000 random bits agrees with the statistical eye");
    expect_error([&] { long_run(params, pulse, codes, 45.0, settings, 100000, 7); }, "fewer than 10",
                 "a long run too short for its probability throws");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: stat_eye_tests MODEL_CASES\n");
        return 2;
    }
    cases = argv[1];

    return run_all([] {
        test_isi_density();
        test_levels();
        test_worst_case();
        test_noise();
        test_taps();
        test_transfer();
        test_jitter();
        test_truncated();
        test_model();
    });
}
