// =============================================================================
// training.cpp    cold start, data check and wake on the model
// =============================================================================
#include "training.hpp"

#include "prbs.hpp"

namespace lrx {

TrainRun train_once(const Params& params, const Pulse& pulse, const LinkOptions& options, const BenchTiming& timing)
{
    Link link(params, pulse, options);
    TrainRun run;
    run.phase_ps = options.phase_ps;

    // cold start
    const double release = cold_start(link, params, timing);
    const double word_clock_us = 2.0 * link.word_us();
    run.t_cold_us = 64.0 * link.read_register(reg::t_cold) * word_clock_us;
    run.t_bias_ns = link.read_register(reg::t_bias) * word_clock_us * 1e3;
    const double bound = training_bound_us(link);
    run.cold = settle_data(link, release, bound, timing);
    run.cal_fail = link.pins().cal_fail;
    run.codes = link.pins().codes;
    run.prbs_lock = link.pins().prbs_lock;
    if (!run.cold.declared) {
        run.core_bits = link.core_bits();
        run.core_seconds = link.core_seconds();
        return run;
    }

    // idle and wake
    link.set_sleep(true);
    link.run_until([](const LogicPins& pins) { return pins.pd; }, 1.0);
    const Codes held = link.pins().codes;
    link.run_for(timing.idle_us);
    const Codes woken = link.pins().codes;
    run.codes_held = held.h1 == woken.h1 && held.h2 == woken.h2 && held.dlev == woken.dlev && held.trim == woken.trim;
    link.set_sleep(false);
    run.wake = settle_data(link, link.now_us(), timing.wake_window_us, timing);

    run.core_bits = link.core_bits();
    run.core_seconds = link.core_seconds();
    return run;
}

Training train(const Params& params, const Pulse& pulse, int seed, bool noise, bool jitter,
               const std::string& trace_path)
{
    Training result;
    LinkOptions options;
    options.seed = seed;
    options.noise = noise;
    options.jitter = jitter;
    options.phase_ps = summer_peak_ps(params, pulse);
    options.trace_path = trace_path;
    result.first_phase_ps = options.phase_ps;

    // The second run rewrites the trace.
    const auto bits = prbs7_bits(seed, training_eye_bits);
    const TrainRun first = train_once(params, pulse, options);
    if (!first.cold.declared) {
        result.run = first;
        return result;
    }

    // Even and odd instants come from one clock, so they move together.
    const ModelEye eye = measure_model_eye(params, pulse, bits, 0.0, first.codes, options.phase_ps);
    options.phase_ps += 0.5 * (eye.even.centre + eye.odd.centre);
    result.run = train_once(params, pulse, options);
    if (result.run.cold.declared) {
        Spread spread;
        spread.noise_mv = noise ? params.noise_mv_rms : 0.0;
        spread.rj_ps = jitter ? params.rj_ps_rms : 0.0;
        spread.dj_ps_pp = jitter ? params.dj_ps_pp : 0.0;
        result.eye = measure_model_eye(params, pulse, bits, 0.0, result.run.codes, options.phase_ps, spread);
        result.eye_measured = true;
    }
    return result;
}

}  // namespace lrx
