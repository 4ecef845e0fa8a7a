// =============================================================================
// ami_model.cpp    AMI_Init and AMI_GetWave on the link model
// =============================================================================
#include "ami_model.hpp"

#include "corner_params.hpp"
#include "prbs.hpp"

#include <sys/mman.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace lrx::ami {

namespace {

// core.cpp clips a jitter draw at this many sigma
constexpr double jitter_clip_sigma = 8.0;

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

void replace_all(std::string& text, const std::string& from, const std::string& to)
{
    for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
}

}  // namespace

// -----------------------------------------------------------------------------
// Corner parameters
// -----------------------------------------------------------------------------
// The model reads its parameters from a path, so the built-in text is handed
// over through an anonymous memory file.
Params corner_params(const std::string& corner)
{
    const std::string text = corner_text(corner);
    if (text.empty())
        throw ParameterError("corner " + corner + " is not built into the library");

    const int fd = memfd_create("lithe_rx_params", MFD_CLOEXEC);
    if (fd < 0)
        throw ModelError("cannot make a memory file for the parameters of " + corner);
    std::size_t done = 0;
    while (done < text.size()) {
        const ssize_t wrote = write(fd, text.data() + done, text.size() - done);
        if (wrote <= 0) {
            close(fd);
            throw ModelError("cannot write the parameters of " + corner + " to a memory file");
        }
        done += static_cast<std::size_t>(wrote);
    }

    const std::string path = "/proc/self/fd/" + std::to_string(fd);
    try {
        Params params = read_params(path);
        close(fd);
        if (params.corner != corner)
            throw ModelError("the built-in parameters of " + corner + " are those of corner " + params.corner);
        return params;
    } catch (const ModelError& error) {
        close(fd);
        std::string message = error.what();
        replace_all(message, path, "ami/params/" + corner + ".params as built in");
        throw ModelError(message);
    }
}

// -----------------------------------------------------------------------------
// Pulse
// -----------------------------------------------------------------------------
Pulse pulse_from_impulse(const double* impulse, std::size_t rows, double sample_ps, const Params& params)
{
    const auto per_ui = static_cast<std::size_t>(std::llround(params.ui_ps / sample_ps));
    const double dt = sample_ps * 1e-12;

    // half the impulse response summed over the unit interval up to each sample
    std::vector<double> coarse(rows + per_ui - 1);
    double sum = 0.0;
    for (std::size_t k = 0; k < coarse.size(); ++k) {
        if (k < rows) {
            if (!std::isfinite(impulse[k]))
                throw ParameterError("impulse response sample " + std::to_string(k) + " is not finite");
            sum += impulse[k];
        }
        if (k >= per_ui && k - per_ui < rows)
            sum -= impulse[k - per_ui];
        coarse[k] = 0.5 * dt * sum;
    }

    double peak = 0.0;
    for (double value : coarse)
        peak = std::max(peak, std::fabs(value));
    if (!(peak > 0.0))
        throw ParameterError("the impulse response gives no pulse");
    constexpr double end_fraction = 0.02;
    if (std::fabs(coarse.front()) > end_fraction * peak || std::fabs(coarse[rows - 1]) > end_fraction * peak)
        throw ParameterError("the pulse of the impulse response does not decay to 2 % of its peak at both ends "
                             "(impulse response cut short?)");

    // Linear onto the core's grid, reading zero outside the pulse as the
    // GetWave resampler does, so the pattern that AMI_Init trains on is the
    // waveform that GetWave would hand the core.
    const auto at = [&](std::int64_t k) {
        return k < 0 || k >= static_cast<std::int64_t>(coarse.size()) ? 0.0 : coarse[static_cast<std::size_t>(k)];
    };
    const double span_ps = static_cast<double>(coarse.size()) * sample_ps;
    const auto from = static_cast<std::int64_t>(std::floor(-sample_ps / params.fe_dt_ps));
    const auto to = static_cast<std::int64_t>(std::ceil(span_ps / params.fe_dt_ps));
    std::vector<double> fine;
    for (std::int64_t i = from; i <= to; ++i) {
        const double x = static_cast<double>(i) * params.fe_dt_ps / sample_ps;
        const auto k = static_cast<std::int64_t>(std::floor(x));
        const double f = x - static_cast<double>(k);
        fine.push_back((1.0 - f) * at(k) + f * at(k + 1));
    }

    // Samples below 1e-12 of the peak are left out at both ends, so a long
    // impulse response costs the pattern generator nothing.
    std::size_t first = 0, last = fine.size() - 1;
    while (first < last && std::fabs(fine[first]) < 1e-12 * peak)
        ++first;
    while (last > first && std::fabs(fine[last]) < 1e-12 * peak)
        --last;
    Pulse pulse;
    pulse.first_index = static_cast<long>(from + static_cast<std::int64_t>(first));
    pulse.volts.assign(fine.begin() + static_cast<std::ptrdiff_t>(first),
                       fine.begin() + static_cast<std::ptrdiff_t>(last) + 1);
    return pulse;
}

// -----------------------------------------------------------------------------
// AMI_Init
// -----------------------------------------------------------------------------
AmiModel::AmiModel(const double* impulse, long rows, double sample_interval, double bit_time, const char* parameters)
    : values_(parse_parameters(parameters)), params_(corner_params(values_.text("corner")))
{
    if (!impulse || rows < 1)
        throw ParameterError("no impulse response was given");
    const double bit_ps = bit_time * 1e12;
    if (!(std::fabs(bit_ps - params_.ui_ps) <= 1e-6 * params_.ui_ps))
        throw ParameterError("bit_time " + number(bit_ps) + " ps differs from the unit interval of " +
                             number(params_.ui_ps) + " ps at which the model is characterised");
    // The interval is taken as exactly a whole part of the unit interval, so
    // the grids of the waveform and of the core meet without drift.
    const double given_ps = sample_interval * 1e12;
    const double ratio = params_.ui_ps / given_ps;
    per_ui_ = std::llround(ratio);
    if (!(given_ps > 0.0) || per_ui_ < 1 || std::fabs(ratio - static_cast<double>(per_ui_)) > 1e-6)
        throw ParameterError("sample_interval " + number(given_ps) +
                             " ps does not divide the unit interval into a whole number of samples");
    sample_ps_ = params_.ui_ps / static_cast<double>(per_ui_);

    cold_ = values_.text("start") == "cold";
    const int seed = values_.integer("seed");
    const bool noise = values_.boolean("noise");
    const bool jitter = values_.boolean("jitter");

    // phase as the model bench finds it on the user's channel
    const Pulse pulse = pulse_from_impulse(impulse, static_cast<std::size_t>(rows), sample_ps_, params_);
    training_ = train(params_, pulse, seed, noise, jitter, "");
    phase_ps_ = training_.run.phase_ps;

    ReceiverOptions options;
    options.phase_ps = phase_ps_;
    options.seed = seed;
    options.noise = noise;
    options.jitter = jitter;
    receiver_ = std::make_unique<Receiver>(params_, options);

    // A word reads pads up to 7.5 UI past the first window it decides, plus
    // the jitter's clip, the front end's interpolation and the resampling.
    const double clip = jitter ? jitter_clip_sigma * params_.rj_ps_rms : 0.0;
    const double reach = 7.5 * params_.ui_ps + clip + 2.0 * params_.fe_dt_ps + 2.0 * sample_ps_;
    latency_ps_ = (std::ceil(reach / params_.ui_ps) + 1.0) * params_.ui_ps;

    if (!cold_)
        train_to_idle(pulse);
    else
        trained_ = true;
    origin_bits_ = receiver_->words() * 8;
    origin_ps_ = static_cast<double>(origin_bits_) * params_.ui_ps;
    clock_offset_ = (phase_ps_ + latency_ps_) / sample_ps_;

    const std::string& trace = values_.text("trace_file");
    if (!trace.empty())
        receiver_->open_trace(trace, origin_ps_ * 1e-6);
    receiver_->start_output();
    if (cold_) {
        receiver_->begin_cold_start(BenchTiming{});
    } else {
        receiver_->set_sleep(false);
        release_us_ = 0.0;
    }

    const auto history = static_cast<std::int64_t>(params_.fe_fir.size()) + 16;
    next_sample_ = static_cast<std::int64_t>(std::floor(origin_ps_ / params_.fe_dt_ps)) - history;
    next_sample_ = std::max(next_sample_, receiver_->supplied_end());

    message_ = std::string(model_root()) + ": corner " + params_.corner + ", " + (cold_ ? "cold start" : "wake") +
               ", sampling phase " + number(phase_ps_) + " ps, latency " + number(latency_ps_) + " ps";
    if (!trained_)
        message_ += "; training on the impulse response declared no data, so the wake starts from an untrained "
                    "slice";
    parameters_out_ = status(true);
}

// The model bench's cold start, data check and idle (lrx::train_once), on
// PRBS7 through the pulse of the user's channel.
void AmiModel::train_to_idle(const Pulse& pulse)
{
    const BenchTiming timing;
    Receiver& rx = *receiver_;
    const PadPattern pattern(pulse, params_, prbs7_bits(values_.integer("seed"), 127), true, 0.0);
    std::vector<double> block;
    double last_error_us = -1.0;

    const auto run_word = [&]() {
        if (!rx.pins().pd) {
            while (rx.supplied_end() <= rx.last_needed()) {
                const std::int64_t first = std::max(rx.supplied_end(), rx.first_needed());
                const auto count = static_cast<std::size_t>(std::max<std::int64_t>(16384, rx.last_needed() + 1 - first));
                block.resize(count);
                pattern.fill(first, count, block.data());
                rx.supply(first, block.data(), count);
            }
        }
        const Step step = rx.step_word();
        if (step.compared)
            for (int b = 0; b < 8; ++b) {
                const std::int64_t n = step.first_bit + b;
                if (((step.word.q >> b) & 1) != pattern.bit(n))
                    last_error_us = static_cast<double>(n + 1) * params_.ui_ps * 1e-6;
            }
    };
    const auto run_until = [&](const auto& done, double limit_us) {
        const double stop = rx.now_us() + limit_us;
        while (!done()) {
            if (rx.now_us() >= stop)
                return;
            run_word();
        }
    };

    // cold start
    rx.begin_cold_start(timing);
    while (!rx.cold_start_done())
        run_word();
    const auto read = [&](int address) { return rx.read_register(address, run_word); };
    const double word_clock_us = 2.0 * rx.word_us();
    const double cold = 64.0 * read(reg::t_cold);
    const double bias = read(reg::t_bias);
    const double cal = 64.0 * read(reg::t_cal);
    const double adapt = 64.0 * read(reg::t_adapt);
    const double bound = 2.0 * (cold + bias + cal + adapt) * word_clock_us;
    const double stop = rx.release_us() + bound;

    // data declared and then error-free
    run_until([&] { return rx.pins().data_valid || rx.pins().cal_fail; }, std::max(0.0, stop - rx.now_us()));
    if (rx.pins().data_valid) {
        trained_ = true;
        last_error_us = -1.0;
        double clean_from = rx.now_us();
        while (rx.now_us() < stop) {
            run_word();
            if (last_error_us >= 0.0)
                clean_from = std::max(clean_from, last_error_us);
            if (rx.now_us() - clean_from >= timing.check_us)
                break;
        }
    }

    // idle
    rx.set_sleep(true);
    run_until([&] { return rx.pins().pd; }, 1.0);
    const auto idle_words = static_cast<std::int64_t>(std::ceil(timing.idle_us / rx.word_us()));
    for (std::int64_t i = 0; i < idle_words; ++i)
        run_word();
}

// -----------------------------------------------------------------------------
// AMI_GetWave
// -----------------------------------------------------------------------------
void AmiModel::get_wave(double* wave, long size, double* clock_times)
{
    if (size < 0 || (size > 0 && !wave))
        throw ParameterError("GetWave was given no wave");
    // A refused call must leave no sample queued, so all are checked first.
    for (long i = 0; i < size; ++i)
        if (!std::isfinite(wave[i]))
            throw ParameterError("wave sample " + std::to_string(received_ + i) + " is not finite");
    input_.insert(input_.end(), wave, wave + size);
    received_ += size;

    // in slices, so that a long call holds no more than a slice on the core's grid
    for (bool more = true; more;) {
        more = supply_input();
        compute_outputs();
        while (receiver_->supplied_end() > receiver_->last_needed()) {
            receiver_->step_word();
            after_step();
            compute_outputs();
        }
    }

    // The latency keeps every output of this call decided by now.
    if (outputs_.size() < static_cast<std::size_t>(size))
        throw ModelError("the output lags the input by more than the latency of " + number(latency_ps_) + " ps");
    for (long i = 0; i < size; ++i) {
        wave[i] = outputs_.front() * 1e-3;
        outputs_.pop_front();
    }
    written_ += size;

    // clock times of the bits whose delayed instant lies in this call's wave
    for (const std::int64_t bit : receiver_->take_decided_bits())
        decided_.push_back(bit);
    long count = 0;
    while (!decided_.empty()) {
        const std::int64_t bit = decided_.front() - origin_bits_;
        if (!(clock_offset_ < static_cast<double>(written_ - bit * per_ui_)))
            break;
        if (clock_times)
            clock_times[count] =
                (static_cast<double>(bit) * params_.ui_ps + phase_ps_ + latency_ps_ - 0.5 * params_.ui_ps) * 1e-12;
        ++count;
        decided_.pop_front();
    }
    if (clock_times)
        clock_times[count] = -1.0;

    parameters_out_ = status(false);
    receiver_->flush_trace();
}

// GetWave sample k lies at origin + k sample_ps on the receiver's clock, and
// the pads read zero before the first sample. True when more may follow.
bool AmiModel::supply_input()
{
    constexpr std::size_t slice = 1 << 16;
    const auto at = [&](std::int64_t k) { return k < 0 ? 0.0 : input_[static_cast<std::size_t>(k - input_first_)]; };
    const auto position = [&](std::int64_t sample) {
        return (static_cast<double>(sample) * params_.fe_dt_ps - origin_ps_) / sample_ps_;
    };

    std::vector<double> block;
    const std::int64_t first = next_sample_;
    while (block.size() < slice) {
        const double x = position(next_sample_);
        const auto k = static_cast<std::int64_t>(std::floor(x));
        if (k + 1 >= received_)
            break;
        const double f = x - static_cast<double>(k);
        block.push_back((1.0 - f) * at(k) + f * at(k + 1));
        ++next_sample_;
    }
    receiver_->supply(first, block.data(), block.size());

    const auto keep = static_cast<std::int64_t>(std::floor(position(next_sample_)));
    while (!input_.empty() && input_first_ < keep) {
        input_.pop_front();
        ++input_first_;
    }
    return block.size() == slice;
}

void AmiModel::compute_outputs()
{
    for (;;) {
        const double t = static_cast<double>(next_slot_) * sample_ps_ - latency_ps_;
        double value = 0.0;
        if (t >= 0.0) {
            if (!receiver_->output_ready(origin_ps_ + t))
                return;
            value = receiver_->output_mv(origin_ps_ + t);
        }
        outputs_.push_back(value);
        ++next_slot_;
    }
}

void AmiModel::after_step()
{
    const double origin_us = origin_ps_ * 1e-6;
    if (release_us_ < 0.0 && receiver_->release_us() >= 0.0)
        release_us_ = receiver_->release_us() - origin_us;
    if (declared_us_ < 0.0 && release_us_ >= 0.0 && receiver_->pins().data_valid)
        declared_us_ = receiver_->now_us() - origin_us;
}

std::string AmiModel::status(bool with_init) const
{
    const auto& pins = receiver_->pins();
    const auto& c = pins.codes;
    const auto& run = training_.run;
    std::string text = std::string("(") + model_root();
    const auto add = [&](const char* name, const std::string& value) { text += std::string(" (") + name + " " + value + ")"; };

    if (with_init) {
        add("sample_phase_ps", number(phase_ps_));
        add("latency_ps", number(latency_ps_));
        add("model_cold_train_us",
            number(!run.cold.declared ? -1.0 : run.cold.error_free ? run.cold.ready_us : run.cold.declared_us));
        add("model_wake_us", number(!run.cold.declared ? -1.0
                                    : run.wake.error_free ? run.wake.ready_us
                                                          : BenchTiming{}.wake_window_us));
        add("model_eye_mv", number(training_.eye_measured ? training_.eye.worst.height : -1.0));
    }
    add("time_us", number(receiver_->now_us() - origin_ps_ * 1e-6));
    add("state", quoted(state_name(receiver_->state())));
    add("data_valid", std::to_string(pins.data_valid));
    add("prbs_lock", std::to_string(pins.prbs_lock));
    add("cal_fail", std::to_string(pins.cal_fail));
    add("ctle", std::to_string(c.ctle));
    add("h1", std::to_string(c.h1));
    add("h2", std::to_string(c.h2));
    add("dlev", std::to_string(c.dlev));
    add("trim_de", std::to_string(c.trim[data_even]));
    add("trim_do", std::to_string(c.trim[data_odd]));
    add("trim_ee", std::to_string(c.trim[error_even]));
    add("trim_eo", std::to_string(c.trim[error_odd]));
    add("release_us", number(release_us_));
    add("declared_us", number(declared_us_));
    return text + ")";
}

}  // namespace lrx::ami
