// =============================================================================
// model_eye.cpp    summer output eyes of the model at fixed codes
// =============================================================================
#include "model_eye.hpp"

#include "pattern.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>

namespace lrx {

namespace {

double estimate_1e12(const std::function<double(double)>& signal, const std::vector<Instant>& instants, double ui,
                     const Spread& spread)
{
    const int half = static_cast<int>(std::floor(ui / eye_step_ps + 1e-9));
    std::vector<double> lowest_one, highest_zero;
    for (int i = -half; i <= half; ++i) {
        double one = std::numeric_limits<double>::infinity();
        double zero = -std::numeric_limits<double>::infinity();
        for (const auto& instant : instants) {
            const double v = signal(instant.time + i * eye_step_ps);
            if (instant.bit)
                one = std::min(one, v);
            else
                zero = std::max(zero, v);
        }
        lowest_one.push_back(one);
        highest_zero.push_back(zero);
    }

    // dual Dirac: the two deterministic positions widened by the random tail
    const double window_ps = 0.5 * spread.dj_ps_pp + q_1e12 * spread.rj_ps;
    const int reach = static_cast<int>(std::ceil(window_ps / eye_step_ps - 1e-9));
    double best = -std::numeric_limits<double>::infinity();
    for (int i = reach; i + reach < static_cast<int>(lowest_one.size()); ++i) {
        double one = std::numeric_limits<double>::infinity();
        double zero = -std::numeric_limits<double>::infinity();
        for (int k = i - reach; k <= i + reach; ++k) {
            one = std::min(one, lowest_one[static_cast<std::size_t>(k)]);
            zero = std::max(zero, highest_zero[static_cast<std::size_t>(k)]);
        }
        best = std::max(best, one - zero - 2.0 * q_1e12 * spread.noise_mv);
    }
    if (!std::isfinite(best))
        throw ModelError("the 1e-12 estimate needs a jitter window narrower than the fold");
    return best;
}

}  // namespace

// Feeds the core the pattern's pad waveform for the given words and steps it
// with fixed codes.
void run_words(Core& core, const Params& params, const PadPattern& pattern, const Codes& codes,
               std::int64_t words)
{
    const std::int64_t first = core.first_needed();
    const double end_ps = core.bit_time_ps(8 * words + 8) + params.ui_ps;
    const std::int64_t last = static_cast<std::int64_t>(std::ceil(end_ps / params.fe_dt_ps)) + 2;
    std::vector<double> pad(static_cast<std::size_t>(last - first + 1));
    pattern.fill(first, pad.size(), pad.data());
    core.feed(first, pad.data(), pad.size());

    Controls controls;
    controls.pd = false;
    controls.codes = codes;
    for (std::int64_t w = 0; w < words; ++w)
        core.step(controls);
}

ModelEye measure_model_eye(const Params& params, const Pulse& pulse, const std::vector<int>& bits, double lead_ps,
                           const Codes& codes, double phase_ps, const Spread& spread)
{
    // The last bits are left out, since the idle line follows them.
    constexpr std::size_t tail_bits = 4;
    if (bits.size() < eye_skip_bits + tail_bits + 2 * eye_minimum_per_level * 2)
        throw ModelError("eye: " + std::to_string(bits.size()) + " bits are too few to fold");

    Core core(params, CoreOptions::recorded(lead_ps + phase_ps));

    const PadPattern pattern(pulse, params, bits, false, lead_ps);
    const std::int64_t words = static_cast<std::int64_t>((bits.size() + 2) / 8 + 1);
    run_words(core, params, pattern, codes, words);

    std::vector<Instant> instants[2];
    for (std::size_t n = eye_skip_bits; n + tail_bits < bits.size(); ++n)
        instants[n % 2].push_back({core.bit_time_ps(static_cast<std::int64_t>(n)), bits[n]});

    // The eye is the summer node's, the slicers' kick included. The 1e-12
    // estimate is a decision margin: a jittered instant carries its kick
    // along, so it reads what the slicers decide on.
    const auto even = [&](double t) { return core.summer_output(0, t); };
    const auto odd = [&](double t) { return core.summer_output(1, t); };
    const auto even_signal = [&](double t) { return core.summer_signal(0, t); };
    const auto odd_signal = [&](double t) { return core.summer_signal(1, t); };
    ModelEye result;
    result.even = fold_eye(even, instants[0], params.ui_ps, eye_step_ps);
    result.odd = fold_eye(odd, instants[1], params.ui_ps, eye_step_ps);
    result.worst = worst({result.even.height, result.even.width_ui}, {result.odd.height, result.odd.width_ui});
    result.folded = instants[0].size() + instants[1].size();
    result.height_1e12_even = estimate_1e12(even_signal, instants[0], params.ui_ps, spread);
    result.height_1e12_odd = estimate_1e12(odd_signal, instants[1], params.ui_ps, spread);
    result.height_1e12 = std::min(result.height_1e12_even, result.height_1e12_odd);
    return result;
}

double summer_peak_ps(const Params& params, const Pulse& pulse)
{
    const auto& p = pulse.volts;
    const auto& h = params.fe_fir;
    std::vector<double> response(p.size() + h.size() - 1, 0.0);
    for (std::size_t i = 0; i < p.size(); ++i)
        for (std::size_t k = 0; k < h.size(); ++k)
            response[i + k] += p[i] * h[k];

    const auto top = std::max_element(response.begin(), response.end());
    if (!(*top > 0.0))
        throw ModelError("the summer's pulse response has no positive peak");
    auto left = top, right = top;
    while (left != response.begin() && *(left - 1) >= 0.99 * *top)
        --left;
    while (right + 1 != response.end() && *(right + 1) >= 0.99 * *top)
        ++right;
    const double middle = 0.5 * static_cast<double>((left - response.begin()) + (right - response.begin()));
    return (static_cast<double>(pulse.first_index) + middle) * params.fe_dt_ps;
}

}  // namespace lrx
