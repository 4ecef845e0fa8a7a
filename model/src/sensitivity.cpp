// =============================================================================
// sensitivity.cpp    bathtub and swing sensitivity of the model
// =============================================================================
#include "sensitivity.hpp"

#include "link.hpp"
#include "model_eye.hpp"
#include "pattern.hpp"
#include "prbs.hpp"
#include "training.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <map>

namespace lrx {

namespace {

// bits folded per recorded core, and bits run ahead of them so the taps
// hold real decisions
constexpr std::int64_t chunk_bits = 16384;
constexpr std::int64_t warm_bits = eye_skip_bits;

// Folding starts two PRBS7 periods in, so every folded bit carries the
// whole pulse tail of the bits before it.
constexpr std::int64_t lead_bits = 254;

// streams of the fold's own noise and jitter, apart from the core's
constexpr std::uint64_t fold_noise_stream = 0x666f6c646eull;
constexpr std::uint64_t fold_jitter_stream = 0x666f6c646aull;
constexpr double jitter_clip_sigma = 8.0;

struct Levels {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();

    void add(int bit, double value)
    {
        if (bit)
            lowest_one = std::min(lowest_one, value);
        else
            highest_zero = std::max(highest_zero, value);
    }
    double height() const { return lowest_one - highest_zero; }
};

// One recorded core over count bits from first_bit of the pattern, with
// warm_bits run before them.
void fold_chunk(const Params& params, const PadPattern& pattern, const Codes& codes, double phase_ps,
                std::int64_t first_bit, std::int64_t count, Gaussian& noise, Gaussian& jitter,
                std::array<Levels, 2>& levels)
{
    const std::int64_t start = first_bit - warm_bits;
    Core core(params, CoreOptions::recorded(static_cast<double>(start) * params.ui_ps + phase_ps));

    const std::int64_t words = (warm_bits + count + 7) / 8;
    run_words(core, params, pattern, codes, words);

    const double clip = jitter_clip_sigma * params.rj_ps_rms;
    for (std::int64_t m = warm_bits; m < warm_bits + count; ++m) {
        const double offset = std::clamp(params.rj_ps_rms * jitter.next(), -clip, clip);
        const double sample_noise = params.noise_mv_rms * noise.next();
        const int phase = static_cast<int>(m & 1);
        // what the slicer decides on: its own kick follows the decision
        const double y = core.summer_signal(phase, core.bit_time_ps(m) + offset) + sample_noise;
        levels[static_cast<std::size_t>(phase)].add(pattern.bit(start + m), y);
    }
}


}  // namespace

Opening opening_of(const std::vector<double>& phase, const std::vector<double>& height)
{
    Opening result;
    const std::size_t top = static_cast<std::size_t>(std::max_element(height.begin(), height.end()) - height.begin());
    result.peak_height_mv = height[top];

    // the peak is the middle of the top 1 %, so a flat top gives its centre
    std::size_t first = top, last = top;
    const double near_top = height[top] - 0.01 * std::fabs(height[top]);
    while (first > 0 && height[first - 1] >= near_top)
        --first;
    while (last + 1 < height.size() && height[last + 1] >= near_top)
        ++last;
    result.peak_phase_ps = 0.5 * (phase[first] + phase[last]);
    result.centre_ps = result.peak_phase_ps;
    if (!(height[top] > 0.0))
        return result;

    auto crossing = [&](std::size_t inside, std::size_t outside) {
        const double a = height[inside], b = height[outside];
        return phase[inside] + (phase[outside] - phase[inside]) * a / (a - b);
    };
    std::size_t left = top, right = top;
    while (left > 0 && height[left - 1] > 0.0)
        --left;
    while (right + 1 < height.size() && height[right + 1] > 0.0)
        ++right;
    const double left_ps = left == 0 ? phase.front() : crossing(left, left - 1);
    const double right_ps = right + 1 == height.size() ? phase.back() : crossing(right, right + 1);
    result.bounded = left > 0 && right + 1 < height.size();
    result.width_ps = right_ps - left_ps;
    result.centre_ps = 0.5 * (left_ps + right_ps);
    return result;
}

// -----------------------------------------------------------------------------
// Bathtub
// -----------------------------------------------------------------------------
Bathtub measure_bathtub(const Params& params, const Pulse& pulse, const Codes& codes, int seed, std::int64_t bits,
                        double from_ps, double to_ps, double step_ps)
{
    if (bits < 2 * eye_minimum_per_level * 2)
        throw ModelError("bathtub: " + std::to_string(bits) + " bits are too few to fold");
    if (!(step_ps > 0.0) || !(to_ps >= from_ps))
        throw ModelError("bathtub: the scan needs a positive step and an end at or after its start");
    const auto count = static_cast<std::int64_t>(std::floor((to_ps - from_ps) / step_ps + 1e-9)) + 1;
    if (count < 3 || count > 10000)
        throw ModelError("bathtub: the scan holds " + std::to_string(count) + " instants, 3 to 10000 expected");

    const PadPattern pattern(pulse, params, prbs7_bits(seed, 127), true, 0.0);
    Bathtub result;
    result.bits = bits;
    std::vector<double> phases, even, odd, lower;
    for (std::int64_t k = 0; k < count; ++k) {
        const double phase_ps = from_ps + static_cast<double>(k) * step_ps;

        // The same draws at every instant keep the curve free of sampling noise.
        Gaussian noise(static_cast<std::uint64_t>(seed) ^ fold_noise_stream);
        Gaussian jitter(static_cast<std::uint64_t>(seed) ^ fold_jitter_stream);
        std::array<Levels, 2> levels;
        for (std::int64_t done = 0; done < bits; done += chunk_bits)
            fold_chunk(params, pattern, codes, phase_ps, lead_bits + done, std::min(chunk_bits, bits - done), noise,
                       jitter, levels);

        result.points.push_back({phase_ps, levels[0].height(), levels[1].height()});
        phases.push_back(phase_ps);
        even.push_back(levels[0].height());
        odd.push_back(levels[1].height());
        lower.push_back(std::min(even.back(), odd.back()));
    }
    result.even = opening_of(phases, even);
    result.odd = opening_of(phases, odd);
    result.worst = opening_of(phases, lower);
    return result;
}

// -----------------------------------------------------------------------------
// Sensitivity
// -----------------------------------------------------------------------------
Pulse scaled_pulse(const Pulse& pulse, double fraction)
{
    Pulse scaled = pulse;
    for (auto& volts : scaled.volts)
        volts *= fraction;
    return scaled;
}

double pad_dc_swing_mvppd(const Pulse& pulse, const Params& params)
{
    double sum = 0.0;
    for (double volts : pulse.volts)
        sum += volts;
    return 2000.0 * sum * params.fe_dt_ps / params.ui_ps;
}

SwingTrial try_swing(const Params& params, const Pulse& pulse, double fraction, int seed, std::int64_t bits)
{
    SwingTrial trial;
    trial.fraction = fraction;
    const Pulse scaled = scaled_pulse(pulse, fraction);
    const BenchTiming timing;
    LinkOptions options;
    options.seed = seed;
    options.phase_ps = summer_peak_ps(params, scaled);
    trial.phase_ps = options.phase_ps;

    // first cold start at the pulse response's peak, as train
    const TrainRun first = train_once(params, scaled, options, timing);
    trial.codes = first.codes;
    if (!first.cold.declared)
        return trial;
    const auto eye_bits = prbs7_bits(seed, training_eye_bits);
    const ModelEye eye = measure_model_eye(params, scaled, eye_bits, 0.0, first.codes, options.phase_ps);
    options.phase_ps += 0.5 * (eye.even.centre + eye.odd.centre);
    trial.phase_ps = options.phase_ps;

    // second cold start at the eye centre
    Link link(params, scaled, options);
    const double release = cold_start(link, params, timing);
    const Settling cold = settle_data(link, release, training_bound_us(link), timing);
    trial.codes = link.pins().codes;
    trial.declared = cold.declared;
    trial.trained = cold.declared && cold.error_free;
    if (!trial.declared)
        return trial;
    trial.eye_height_mv = measure_model_eye(params, scaled, eye_bits, 0.0, trial.codes, options.phase_ps).worst.height;

    // Bits go unchecked while data_valid is low, so the count is bounded at
    // twice the words wanted and falls short rather than passing.
    link.restart_check();
    const std::int64_t word_limit = 2 * (bits / 8 + 1);
    for (std::int64_t w = 0; w < word_limit && link.bits_checked() < bits; ++w)
        link.run_word();
    trial.bits = link.bits_checked();
    trial.errors = link.errors();
    return trial;
}

Sensitivity find_sensitivity(const Params& params, const Pulse& pulse, int seed, std::int64_t bits,
                             double resolution)
{
    if (!(resolution > 0.0) || resolution >= 0.5)
        throw ModelError("sensitivity: the resolution must lie between 0 and 0.5 of the full swing");
    if (bits < 8)
        throw ModelError("sensitivity: at least 8 bits must be counted");

    Sensitivity result;
    std::map<long long, SwingTrial> tried;
    auto trial_at = [&](double fraction) {
        const long long key = std::llround(fraction * 1e9);
        const auto known = tried.find(key);
        if (known != tried.end())
            return known->second;
        const SwingTrial trial = try_swing(params, pulse, fraction, seed, bits);
        tried[key] = trial;
        result.trials.push_back(trial);
        return trial;
    };

    SwingTrial passing = trial_at(1.0);
    if (!passing.passed(bits))
        throw ModelError("sensitivity: the link fails at full swing (trained " + std::to_string(passing.trained) +
                         ", " + std::to_string(passing.errors) + " errors in " + std::to_string(passing.bits) +
                         " bits)");

    // bisection, zero swing taken as failing
    double low = 0.0;
    double high = 1.0;
    while (high - low > resolution * (1.0 + 1e-9)) {
        const double middle = 0.5 * (low + high);
        const SwingTrial trial = trial_at(middle);
        if (trial.passed(bits)) {
            high = middle;
            passing = trial;
        } else {
            low = middle;
        }
    }
    result.found = passing;

    const double below = high - resolution;
    if (below > 0.0) {
        result.below = trial_at(below);
        result.below_tried = true;
    }
    return result;
}

}  // namespace lrx
