// =============================================================================
// stat_eye.cpp    statistical eye of a summer from its pulse response
// =============================================================================
#include "stat_eye.hpp"

#include "model_eye.hpp"
#include "pattern.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <random>

namespace lrx {

namespace {

// Beyond this many sigma a bin's Gaussian adds less than 1.2e-19.
constexpr double noise_reach_sigma = 9.0;
constexpr double jitter_clip_sigma = 8.0;
constexpr int edge_iterations = 60;

double normal_cdf(double x)
{
    return 0.5 * std::erfc(-x / std::sqrt(2.0));
}

// part of a tap's step not yet reached after elapsed_ps, 1 before it starts
double residue(double elapsed_ps, double tau_ps)
{
    if (elapsed_ps <= 0.0)
        return 1.0;
    if (tau_ps <= 0.0 || elapsed_ps > 40.0 * tau_ps)
        return 0.0;
    return std::exp(-elapsed_ps / tau_ps);
}

// Each tap moves from its previous decision (b[n-3] for tap1, b[n-4] for
// tap2) towards its latest one, so b3 and b4 carry what is not yet reached.
struct TapShare {
    double b1 = 0.0, b2 = 0.0, b3 = 0.0, b4 = 0.0;
};

TapShare tap_share(const SummerResponse& summer)
{
    const double e1 = residue(summer.ui_ps - summer.decision_ps, summer.tap_tau_ps);
    const double e2 = residue(2.0 * summer.ui_ps - summer.decision_ps, summer.tap_tau_ps);
    return {summer.tap1_mv * (1.0 - e1), summer.tap2_mv * (1.0 - e2), summer.tap1_mv * e1, summer.tap2_mv * e2};
}

// bits 1..4 of combination m as +-1
std::array<double, 5> bits_of(double main, int m)
{
    return {main, (m & 1) ? 1.0 : -1.0, (m & 2) ? 1.0 : -1.0, (m & 4) ? 1.0 : -1.0, (m & 8) ? 1.0 : -1.0};
}

Density empty_grid(double low_mv, double high_mv, double bin_mv)
{
    Density density;
    density.bin_mv = bin_mv;
    density.first_mv = std::floor(low_mv / bin_mv) * bin_mv;
    const auto size = static_cast<std::size_t>(std::ceil((high_mv - density.first_mv) / bin_mv)) + 2;
    density.mass.assign(size, 0.0);
    return density;
}

std::vector<double> prefix_sums(const std::vector<double>& mass)
{
    std::vector<double> sums(mass.size() + 1, 0.0);
    for (std::size_t i = 0; i < mass.size(); ++i)
        sums[i + 1] = sums[i] + mass[i];
    return sums;
}

void check_probability(double p)
{
    if (!(p > 0.0 && p < 0.5))
        throw ModelError("statistical eye: the probability must lie between 0 and 0.5");
}

}  // namespace

// -----------------------------------------------------------------------------
// Densities
// -----------------------------------------------------------------------------
double Density::total() const
{
    double sum = 0.0;
    for (double m : mass)
        sum += m;
    return sum;
}

double Density::lowest() const
{
    for (std::size_t i = 0; i < mass.size(); ++i)
        if (mass[i] > 0.0)
            return value(i);
    throw ModelError("statistical eye: an empty density has no lowest value");
}

double Density::highest() const
{
    for (std::size_t i = mass.size(); i-- > 0;)
        if (mass[i] > 0.0)
            return value(i);
    throw ModelError("statistical eye: an empty density has no highest value");
}

Density isi_density(const std::vector<double>& cursors, double bin_mv)
{
    if (!(bin_mv > 0.0))
        throw ModelError("statistical eye: the voltage bin must be positive");
    double reach = 0.0;
    for (double c : cursors)
        reach += std::fabs(c);

    // Each split may carry a value one bin further out.
    const double half = std::ceil(reach / bin_mv) + static_cast<double>(cursors.size()) + 2.0;
    Density density;
    density.bin_mv = bin_mv;
    density.first_mv = -half * bin_mv;
    density.mass.assign(2 * static_cast<std::size_t>(half) + 1, 0.0);
    density.mass[static_cast<std::size_t>(half)] = 1.0;

    std::vector<double> next(density.mass.size());
    for (double c : cursors) {
        std::fill(next.begin(), next.end(), 0.0);
        for (double sign : {1.0, -1.0}) {
            const double shift = sign * c / bin_mv;
            const double whole = std::floor(shift);
            const double f = shift - whole;
            const auto step = static_cast<std::ptrdiff_t>(whole);
            for (std::size_t i = 0; i < density.mass.size(); ++i) {
                const double m = 0.5 * density.mass[i];
                if (m == 0.0)
                    continue;
                const auto to = static_cast<std::size_t>(static_cast<std::ptrdiff_t>(i) + step);
                next[to] += m * (1.0 - f);
                if (f > 0.0)
                    next[to + 1] += m * f;
            }
        }
        density.mass.swap(next);
    }
    return density;
}

double lower_edge(const Density& density, double sigma_mv, double p)
{
    check_probability(p);
    const auto sums = prefix_sums(density.mass);
    if (!(sigma_mv > 0.0)) {
        for (std::size_t i = 0; i < density.mass.size(); ++i)
            if (sums[i + 1] >= p)
                return density.value(i);
        throw ModelError("statistical eye: the density holds less than the probability asked for");
    }

    // mass below x once the noise is added
    const double reach = noise_reach_sigma * sigma_mv;
    const double root2 = std::sqrt(2.0) * sigma_mv;
    const auto below = [&](double x) {
        const double from = std::ceil((x - reach - density.first_mv) / density.bin_mv);
        const double to = std::floor((x + reach - density.first_mv) / density.bin_mv);
        const auto size = static_cast<double>(density.mass.size());
        const auto first = static_cast<std::size_t>(std::clamp(from, 0.0, size));
        const auto last = static_cast<std::size_t>(std::clamp(to + 1.0, 0.0, size));
        double sum = sums[first];
        for (std::size_t i = first; i < last; ++i)
            sum += density.mass[i] * 0.5 * std::erfc((density.value(i) - x) / root2);
        return sum;
    };
    double low = density.lowest() - 2.0 * reach;
    double high = density.highest() + 2.0 * reach;
    for (int k = 0; k < edge_iterations; ++k) {
        const double middle = 0.5 * (low + high);
        (below(middle) < p ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

double upper_edge(const Density& density, double sigma_mv, double p)
{
    if (density.mass.empty())
        throw ModelError("statistical eye: an empty density has no edge");
    Density mirrored;
    mirrored.bin_mv = density.bin_mv;
    mirrored.first_mv = -density.value(density.mass.size() - 1);
    mirrored.mass.assign(density.mass.rbegin(), density.mass.rend());
    return -lower_edge(mirrored, sigma_mv, p);
}

// -----------------------------------------------------------------------------
// Summer
// -----------------------------------------------------------------------------
double transfer(const SummerResponse& summer, double v)
{
    const auto& in = summer.in_mv;
    const auto& out = summer.out_mv;
    if (in.empty())
        return v;
    if (v <= in.front())
        return out.front();
    if (v >= in.back())
        return out.back();
    const auto i = static_cast<std::size_t>(std::upper_bound(in.begin(), in.end(), v) - in.begin()) - 1;
    return out[i] + (out[i + 1] - out[i]) * (v - in[i]) / (in[i + 1] - in[i]);
}

double Cursors::at(int k) const
{
    const int i = k - first_cursor;
    if (i < 0 || i >= static_cast<int>(mv.size()))
        return 0.0;
    return mv[static_cast<std::size_t>(i)];
}

Cursors cursors_at(const SummerResponse& summer, double t_ps)
{
    if (summer.mv.size() < 2 || !(summer.dt_ps > 0.0) || !(summer.ui_ps > 0.0))
        throw ModelError("statistical eye: the pulse response needs two samples, a time step and a UI");
    const double last_ps = summer.first_ps + static_cast<double>(summer.mv.size() - 1) * summer.dt_ps;
    Cursors cursors;
    cursors.first_cursor = static_cast<int>(std::ceil((summer.first_ps - t_ps) / summer.ui_ps - 1e-9));
    const int last_cursor = static_cast<int>(std::floor((last_ps - t_ps) / summer.ui_ps + 1e-9));
    for (int k = cursors.first_cursor; k <= last_cursor; ++k) {
        const double position = (t_ps + k * summer.ui_ps - summer.first_ps) / summer.dt_ps;
        const double below = std::clamp(std::floor(position), 0.0, static_cast<double>(summer.mv.size() - 2));
        const double f = std::clamp(position - below, 0.0, 1.0);
        const auto i = static_cast<std::size_t>(below);
        cursors.mv.push_back((1.0 - f) * summer.mv[i] + f * summer.mv[i + 1]);
    }
    if (cursors.first_cursor > 0 || last_cursor < 0)
        throw ModelError("statistical eye: the instant " + std::to_string(t_ps) + " ps lies outside the pulse response");
    return cursors;
}

double tail_fraction(const SummerResponse& summer)
{
    double peak = 0.0;
    for (double v : summer.mv)
        peak = std::max(peak, std::fabs(v));
    if (!(peak > 0.0))
        throw ModelError("statistical eye: the pulse response is zero throughout");
    const auto per_ui = static_cast<std::size_t>(std::ceil(summer.ui_ps / summer.dt_ps));
    if (summer.mv.size() < 3 * per_ui)
        throw ModelError("statistical eye: the pulse response is shorter than three UI");
    double end = 0.0;
    for (std::size_t i = 0; i < per_ui; ++i)
        end = std::max({end, std::fabs(summer.mv[i]), std::fabs(summer.mv[summer.mv.size() - 1 - i])});
    const double fraction = end / peak;
    if (fraction > stat_tail_fraction) {
        char text[200];
        std::snprintf(text, sizeof text,
                      "statistical eye: the pulse response is cut short, its first or last UI holds %.3g of its peak "
                      "(at most %.3g)", fraction, stat_tail_fraction);
        throw ModelError(text);
    }
    return fraction;
}

// Adds the density of F(shift + x) + after to target, each value split
// between its two nearest bins. x rises bin by bin, so the table of F is
// walked along with it.
void push_through(const SummerResponse& summer, const Density& x, double shift, double after, double weight,
                  Density& target)
{
    const auto& in = summer.in_mv;
    const auto& out = summer.out_mv;
    for (double end : {x.value(0), x.value(x.mass.size() - 1)}) {
        const double y = transfer(summer, shift + end) + after;
        if (y < target.first_mv || y > target.value(target.mass.size() - 1))
            throw ModelError("statistical eye: " + std::to_string(y) + " mV lies outside the density's grid");
    }

    std::size_t segment = 0;
    double* mass = target.mass.data();
    const double first = target.first_mv, bin = target.bin_mv;
    const std::size_t last = target.mass.size() - 1;
    for (std::size_t i = 0; i < x.mass.size(); ++i) {
        const double m = weight * x.mass[i];
        if (m == 0.0)
            continue;
        const double v = shift + x.value(i);
        double y = v;
        if (!in.empty()) {
            if (v <= in.front()) {
                y = out.front();
            } else if (v >= in.back()) {
                y = out.back();
            } else {
                while (in[segment + 1] < v)
                    ++segment;
                y = out[segment] + (out[segment + 1] - out[segment]) * (v - in[segment]) / (in[segment + 1] - in[segment]);
            }
        }
        const double position = (y + after - first) / bin;
        const double below = std::floor(position);
        const double f = position - below;
        const auto j = static_cast<std::size_t>(below);
        if (j >= last) {
            mass[last] += m;
            continue;
        }
        mass[j] += m * (1.0 - f);
        mass[j + 1] += m * f;
    }
}

// The main cursor and the four that the taps see are taken apart from the
// rest, since they decide which tap value joins the sum after the transfer.
LevelDensities levels_at(const SummerResponse& summer, double t_ps, double bin_mv, double low_mv, double high_mv)
{
    const Cursors cursors = cursors_at(summer, t_ps);
    std::array<double, 5> near{};
    std::vector<double> rest;
    for (int k = cursors.first_cursor; k < cursors.first_cursor + static_cast<int>(cursors.mv.size()); ++k) {
        if (k >= 0 && k <= 4)
            near[static_cast<std::size_t>(k)] = cursors.at(k);
        else
            rest.push_back(cursors.at(k));
    }
    const Density spread = isi_density(rest, bin_mv);
    const TapShare share = tap_share(summer);

    LevelDensities levels{empty_grid(low_mv, high_mv, bin_mv), empty_grid(low_mv, high_mv, bin_mv)};
    for (double main : {1.0, -1.0}) {
        Density& target = main > 0.0 ? levels.ones : levels.zeros;
        for (int m = 0; m < 16; ++m) {
            const auto b = bits_of(main, m);
            double sum = 0.0;
            for (std::size_t k = 0; k < 5; ++k)
                sum += b[k] * near[k];
            const double after = summer.offset_mv + share.b1 * b[1] + share.b2 * b[2] + share.b3 * b[3] +
                                 share.b4 * b[4];
            push_through(summer, spread, sum, after, 1.0 / 16.0, target);
        }
    }
    return levels;
}

double worst_case_height(const SummerResponse& summer, double t_ps)
{
    const Cursors cursors = cursors_at(summer, t_ps);
    double reach = 0.0;
    for (int k = cursors.first_cursor; k < cursors.first_cursor + static_cast<int>(cursors.mv.size()); ++k)
        if (k < 0 || k > 4)
            reach += std::fabs(cursors.at(k));
    const TapShare share = tap_share(summer);

    double lowest_one = HUGE_VAL, highest_zero = -HUGE_VAL;
    for (double main : {1.0, -1.0})
        for (int m = 0; m < 16; ++m) {
            const auto b = bits_of(main, m);
            double sum = 0.0;
            for (int k = 0; k < 5; ++k)
                sum += b[static_cast<std::size_t>(k)] * cursors.at(k);
            const double after = summer.offset_mv + share.b1 * b[1] + share.b2 * b[2] + share.b3 * b[3] +
                                 share.b4 * b[4];
            if (main > 0.0)
                lowest_one = std::min(lowest_one, transfer(summer, sum - reach) + after);
            else
                highest_zero = std::max(highest_zero, transfer(summer, sum + reach) + after);
        }
    return lowest_one - highest_zero;
}

// -----------------------------------------------------------------------------
// Eye
// -----------------------------------------------------------------------------
StatEye statistical_eye(const SummerResponse& summer, const StatSettings& settings, double centre_ps)
{
    check_probability(settings.probability);
    const double h = settings.jitter_step_ps;
    if (!(h > 0.0) || !(settings.bin_mv > 0.0) || !(settings.scan_step_ps > 0.0) || settings.scan_ps < 0.0 ||
        settings.noise_mv < 0.0 || settings.rj_ps < 0.0 || settings.dj_ps_pp < 0.0)
        throw ModelError("statistical eye: steps must be positive, spreads and the scan not negative");
    const long stride = std::lround(settings.scan_step_ps / h);
    if (stride < 1 || std::fabs(static_cast<double>(stride) * h - settings.scan_step_ps) > 1e-9)
        throw ModelError("statistical eye: the scan step must be a whole number of jitter steps");

    const auto& in = summer.in_mv;
    const auto& out = summer.out_mv;
    bool rising = in.size() == out.size() && in.size() != 1;
    for (std::size_t i = 1; rising && i < in.size(); ++i)
        rising = in[i] > in[i - 1] && out[i] >= out[i - 1];
    if (!rising)
        throw ModelError("statistical eye: the transfer needs two or more points, rising in both columns");

    StatEye eye;
    eye.tail_fraction = tail_fraction(summer);

    // dual Dirac: each time bin takes the Gaussian mass around both positions
    const double half_dj = 0.5 * settings.dj_ps_pp;
    const long reach = static_cast<long>(std::ceil((half_dj + jitter_clip_sigma * settings.rj_ps) / h - 1e-9));
    std::vector<double> weight(static_cast<std::size_t>(2 * reach + 1), 0.0);
    for (double centre : {-half_dj, half_dj}) {
        if (settings.rj_ps > 0.0) {
            for (long j = -reach; j <= reach; ++j) {
                const double delta = static_cast<double>(j) * h - centre;
                weight[static_cast<std::size_t>(j + reach)] +=
                    0.5 * (normal_cdf((delta + 0.5 * h) / settings.rj_ps) - normal_cdf((delta - 0.5 * h) / settings.rj_ps));
            }
        } else {
            const double position = centre / h;
            const double below = std::floor(position);
            const double f = position - below;
            const auto i = static_cast<std::size_t>(static_cast<long>(below) + reach);
            weight[i] += 0.5 * (1.0 - f);
            if (f > 0.0)
                weight[i + 1] += 0.5 * f;
        }
    }
    double total = 0.0;
    for (double w : weight)
        total += w;
    for (double& w : weight)
        w /= total;

    // one voltage grid for every instant, so the densities mix bin by bin
    const long steps = std::lround(settings.scan_ps / settings.scan_step_ps);
    const long first = -steps * stride - reach, last = steps * stride + reach;
    double widest = 0.0;
    for (long i = first; i <= last; ++i) {
        const Cursors cursors = cursors_at(summer, centre_ps + static_cast<double>(i) * h);
        // the spread's grid runs a bin further out for each cursor
        double sum = static_cast<double>(cursors.mv.size() + 4) * settings.bin_mv;
        for (double c : cursors.mv)
            sum += std::fabs(c);
        widest = std::max(widest, sum);
    }
    const double taps = std::fabs(summer.tap1_mv) + std::fabs(summer.tap2_mv);
    const double margin = 4.0 * settings.bin_mv;
    const double low_mv = transfer(summer, -widest) + summer.offset_mv - taps - margin;
    const double high_mv = transfer(summer, widest) + summer.offset_mv + taps + margin;

    std::map<long, LevelDensities> known;
    const auto levels = [&](long i) -> const LevelDensities& {
        auto found = known.find(i);
        if (found == known.end())
            found = known.emplace(i, levels_at(summer, centre_ps + static_cast<double>(i) * h, settings.bin_mv, low_mv,
                                               high_mv)).first;
        return found->second;
    };

    eye.height_mv = -HUGE_VAL;
    Density ones = empty_grid(low_mv, high_mv, settings.bin_mv), zeros = ones;
    for (long s = -steps; s <= steps; ++s) {
        const long at = s * stride;
        known.erase(known.begin(), known.lower_bound(at - reach));
        std::fill(ones.mass.begin(), ones.mass.end(), 0.0);
        std::fill(zeros.mass.begin(), zeros.mass.end(), 0.0);
        for (long j = -reach; j <= reach; ++j) {
            const double w = weight[static_cast<std::size_t>(j + reach)];
            if (w == 0.0)
                continue;
            const LevelDensities& shifted = levels(at + j);
            for (std::size_t i = 0; i < ones.mass.size(); ++i) {
                ones.mass[i] += w * shifted.ones.mass[i];
                zeros.mass[i] += w * shifted.zeros.mass[i];
            }
        }
        const double height = lower_edge(ones, settings.noise_mv, settings.probability) -
                              upper_edge(zeros, settings.noise_mv, settings.probability);
        eye.scan_ps.push_back(centre_ps + static_cast<double>(at) * h);
        eye.scan_height_mv.push_back(height);
        if (s == 0)
            eye.centre_height_mv = height;
        if (height > eye.height_mv) {
            eye.height_mv = height;
            eye.best_ps = centre_ps + static_cast<double>(at) * h;
        }
    }

    eye.worst_case_mv = worst_case_height(summer, centre_ps);
    eye.cursors = static_cast<int>(cursors_at(summer, centre_ps).mv.size());
    return eye;
}

// -----------------------------------------------------------------------------
// Model
// -----------------------------------------------------------------------------
// The pad pulse through the front end's FIR, referred to the pads in mV as
// the core does ahead of its DC transfer. The transfer is applied to the
// whole sum of the bits, as in the core, so the front end's compression is
// kept exactly and no linearisation is made. What is left out: decision
// errors feeding the taps, the jitter of the instant at which the taps
// switch, and the slicers' kickback, which the core does not decide on.
SummerResponse summer_response(const Params& params, const Pulse& pulse, const Codes& codes, int phase)
{
    const auto& p = pulse.volts;
    const auto& fir = params.fe_fir;
    const double scale = 1000.0 / params.fir_gain();
    SummerResponse summer;
    summer.ui_ps = params.ui_ps;
    summer.dt_ps = params.fe_dt_ps;
    summer.first_ps = static_cast<double>(pulse.first_index) * params.fe_dt_ps;
    summer.mv.assign(p.size() + fir.size() - 1, 0.0);
    for (std::size_t i = 0; i < p.size(); ++i)
        for (std::size_t k = 0; k < fir.size(); ++k)
            summer.mv[i + k] += scale * p[i] * fir[k];

    summer.in_mv = params.dc_in_mv;
    summer.out_mv = phase ? params.dc_out_odd_mv : params.dc_out_mv;
    summer.offset_mv = params.path_offset_data_mv[static_cast<std::size_t>(phase)];
    summer.tap1_mv = params.tap1_mv_per_code * codes.h1 + params.tap1_zero_mv;
    summer.tap2_mv = params.tap2_mv_per_code * codes.h2 + params.tap2_zero_mv;
    summer.tap_tau_ps = params.tap_tau_ps;
    summer.decision_ps = params.decision_ps;
    return summer;
}

// Each summer takes its own best instant, as the fold's estimate did.
ModelStatEye model_stat_eye(const Params& params, const Pulse& pulse, const Codes& codes, double phase_ps,
                            const StatSettings& settings)
{
    ModelStatEye eye;
    eye.even = statistical_eye(summer_response(params, pulse, codes, 0), settings, phase_ps);
    eye.odd = statistical_eye(summer_response(params, pulse, codes, 1), settings, phase_ps);
    eye.height_mv = std::min(eye.even.height_mv, eye.odd.height_mv);
    eye.ui_ps = params.ui_ps;
    return eye;
}

// -----------------------------------------------------------------------------
// Long run
// -----------------------------------------------------------------------------
LongRun long_run(const Params& params, const Pulse& pulse, const Codes& codes, double phase_ps,
                 const StatSettings& settings, std::int64_t bits, std::uint64_t seed)
{
    check_probability(settings.probability);
    constexpr std::int64_t chunk_bits = 16384;
    constexpr std::int64_t warm_bits = eye_skip_bits;
    constexpr std::int64_t tail_bits = 16;
    const auto tail_needed = static_cast<std::int64_t>(std::ceil(10.0 / settings.probability));
    if (bits / 4 < tail_needed)
        throw ModelError("long run: " + std::to_string(bits) + " bits leave fewer than 10 samples beyond each edge "
                         "at the probability asked for");

    // Every counted bit carries the whole tail of the bits before it.
    const auto span = static_cast<std::int64_t>(
        std::ceil(static_cast<double>(pulse.volts.size() + params.fe_fir.size()) * params.fe_dt_ps / params.ui_ps));
    const std::int64_t lead = 2 * ((span + warm_bits) / 2 + 1);
    std::mt19937_64 source(seed);
    std::vector<int> sent(static_cast<std::size_t>(lead + bits + tail_bits));
    for (auto& bit : sent)
        bit = static_cast<int>(source() >> 63);
    const PadPattern pattern(pulse, params, sent, false, 0.0);

    Gaussian noise(seed ^ 0x6c6f6e676eull);
    Gaussian jitter(seed ^ 0x6c6f6e676aull);
    std::mt19937_64 side(seed ^ 0x6c6f6e6764ull);
    const double clip = jitter_clip_sigma * settings.rj_ps;
    std::array<std::array<std::vector<double>, 2>, 2> values;  // [summer][bit]
    for (auto& summer : values)
        for (auto& level : summer)
            level.reserve(static_cast<std::size_t>(bits / 4 + chunk_bits));

    for (std::int64_t done = 0; done < bits; done += chunk_bits) {
        const std::int64_t count = std::min(chunk_bits, bits - done);
        const std::int64_t start = lead + done - warm_bits;
        Core core(params, CoreOptions::recorded(static_cast<double>(start) * params.ui_ps + phase_ps));
        run_words(core, params, pattern, codes, (warm_bits + count + 7) / 8);

        for (std::int64_t m = warm_bits; m < warm_bits + count; ++m) {
            const double dj = (side() >> 63) ? 0.5 * settings.dj_ps_pp : -0.5 * settings.dj_ps_pp;
            const double offset = std::clamp(settings.rj_ps * jitter.next(), -clip, clip) + dj;
            const double sample_noise = settings.noise_mv * noise.next();
            const int phase = static_cast<int>(m & 1);
            const double y = core.summer_signal(phase, core.bit_time_ps(m) + offset) + sample_noise;
            values[static_cast<std::size_t>(phase)][static_cast<std::size_t>(pattern.bit(start + m))].push_back(y);
        }
    }

    LongRun result;
    result.bits = bits;
    result.probability = settings.probability;
    result.tail_samples = bits;
    std::array<double, 2> height{};
    for (std::size_t summer = 0; summer < 2; ++summer) {
        auto& ones = values[summer][1];
        auto& zeros = values[summer][0];
        const auto below = static_cast<std::size_t>(std::floor(settings.probability * static_cast<double>(ones.size())));
        const auto above = static_cast<std::size_t>(std::floor(settings.probability * static_cast<double>(zeros.size())));
        result.tail_samples = std::min<std::int64_t>(result.tail_samples, static_cast<std::int64_t>(std::min(below, above)));
        std::nth_element(ones.begin(), ones.begin() + static_cast<std::ptrdiff_t>(below), ones.end());
        std::nth_element(zeros.begin(), zeros.begin() + static_cast<std::ptrdiff_t>(above), zeros.end(),
                         std::greater<double>());
        height[summer] = ones[below] - zeros[above];
    }
    result.height_even_mv = height[0];
    result.height_odd_mv = height[1];
    result.height_mv = std::min(height[0], height[1]);
    return result;
}

}  // namespace lrx
