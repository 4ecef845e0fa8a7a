// =============================================================================
// ami_model.hpp    AMI_Init and AMI_GetWave on the link model
// =============================================================================
#pragma once

#include "parameters.hpp"
#include "receiver.hpp"
#include "training.hpp"

#include <cstdint>
#include <deque>
#include <memory>
#include <string>
#include <vector>

namespace lrx::ami {

// The pad pulse of one bit from an impulse response in 1/s whose stimulus
// steps between -0.5 and +0.5, on the core's grid.
Pulse pulse_from_impulse(const double* impulse, std::size_t rows, double sample_ps, const Params& params);

class AmiModel {
public:
    // Refuses a malformed parameter string, a bit time other than the
    // model's unit interval and a sample interval that does not divide it.
    AmiModel(const double* impulse, long rows, double sample_interval, double bit_time, const char* parameters);

    // Replaces wave by the output and writes the clock times decided for it,
    // followed by -1.
    void get_wave(double* wave, long size, double* clock_times);

    const std::string& message() const { return message_; }
    const std::string& parameters_out() const { return parameters_out_; }

private:
    void train_to_idle(const Pulse& pulse);
    bool supply_input();
    void compute_outputs();
    void after_step();
    std::string status(bool with_init) const;

    ParameterValues values_;
    Params params_;
    double sample_ps_ = 0.0;
    std::int64_t per_ui_ = 0;
    bool cold_ = false;

    Training training_;
    std::unique_ptr<Receiver> receiver_;
    double phase_ps_ = 0.0;
    double latency_ps_ = 0.0;
    double origin_ps_ = 0.0;       // receiver time of the first GetWave sample
    std::int64_t origin_bits_ = 0;
    double clock_offset_ = 0.0;    // (phase + latency) in samples

    // GetWave input not yet resampled, from input_first_
    std::deque<double> input_;
    std::int64_t input_first_ = 0;
    std::int64_t received_ = 0;
    std::int64_t next_sample_ = 0;  // on the core's grid

    std::deque<double> outputs_;    // mV, from output slot written_
    std::int64_t next_slot_ = 0;
    std::int64_t written_ = 0;
    std::deque<std::int64_t> decided_;

    double release_us_ = -1.0;      // GetWave time
    double declared_us_ = -1.0;
    bool trained_ = false;

    std::string message_;
    std::string parameters_out_;
};

}  // namespace lrx::ami
