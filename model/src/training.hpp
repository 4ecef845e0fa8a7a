// =============================================================================
// training.hpp    cold start, data check and wake on the model
// =============================================================================
#pragma once

#include "link.hpp"
#include "model_eye.hpp"

#include <string>

namespace lrx {

struct TrainRun {
    double phase_ps = 0.0;
    bool cal_fail = false;
    Codes codes;              // at the end of the data check after the cold start
    Settling cold;            // from reset release
    Settling wake;            // from sleep release
    bool prbs_lock = false;   // at the end of the data check
    bool codes_held = false;  // equal on entering idle and on waking
    double t_cold_us = 0.0;
    double t_bias_ns = 0.0;
    std::int64_t core_bits = 0;
    double core_seconds = 0.0;
};

// reset, cold wait, bias wait, calibration, adaptation, data, idle and wake
TrainRun train_once(const Params& params, const Pulse& pulse, const LinkOptions& options,
                    const BenchTiming& timing = {});

struct Training {
    double first_phase_ps = 0.0;
    TrainRun run;
    ModelEye eye;
    bool eye_measured = false;
};

// trained at the peak of the summer's pulse response, the phase moved to the
// centre of the eye at the codes found, then trained again from cold
Training train(const Params& params, const Pulse& pulse, int seed, bool noise, bool jitter,
               const std::string& trace_path);

// bits folded for the eye figures of a training
constexpr std::size_t training_eye_bits = 1024;

}  // namespace lrx
