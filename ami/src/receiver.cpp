// =============================================================================
// receiver.cpp    model core and logic fed from an outside waveform
// =============================================================================
#include "receiver.hpp"

#include <cmath>
#include <cstdio>
#include <limits>

namespace lrx::ami {

namespace {

CoreOptions decision_options(const ReceiverOptions& options)
{
    CoreOptions core;
    core.phase_ps = options.phase_ps;
    core.noise = options.noise;
    core.jitter = options.jitter;
    core.seed = static_cast<std::uint64_t>(options.seed);
    return core;
}

// The probe only evaluates the front end, which neither noise, jitter nor
// settling touches.
CoreOptions probe_options(const ReceiverOptions& options)
{
    CoreOptions core;
    core.phase_ps = options.phase_ps;
    core.noise = false;
    core.jitter = false;
    core.settled = true;
    return core;
}

std::int64_t floor_div(std::int64_t a, std::int64_t b)
{
    const std::int64_t q = a / b;
    return (a % b != 0 && (a < 0) != (b < 0)) ? q - 1 : q;
}

}  // namespace

Receiver::Receiver(const Params& params, const ReceiverOptions& options)
    : params_(params),
      options_(options),
      core_(params, decision_options(options)),
      probe_(params, probe_options(options)),
      tap1_{Tap(params.tap_tau_ps, false), Tap(params.tap_tau_ps, false)},
      tap2_{Tap(params.tap_tau_ps, false), Tap(params.tap_tau_ps, false)}
{
    refresh();
}

void Receiver::refresh()
{
    pins_ = logic_.pins();
}

// -----------------------------------------------------------------------------
// Pads
// -----------------------------------------------------------------------------
void Receiver::supply(std::int64_t first, const double* samples, std::size_t count)
{
    if (count == 0)
        return;
    core_.feed(first, samples, count);
    if (output_)
        probe_.feed(first, samples, count);
}

// -----------------------------------------------------------------------------
// Pins and registers
// -----------------------------------------------------------------------------
void Receiver::set_reset(bool high)
{
    reset_ = high;
    logic_.set_reset(high);
    refresh();
    trace();
}

void Receiver::set_sleep(bool high)
{
    sleep_ = high;
    logic_.set_sleep(high);
    refresh();
    trace();
}

// The address is held until one rising edge of wck has taken it, since
// reg_rdata is registered. ck4 stands still under reset, and the port then
// reads 0 whatever the address.
int Receiver::read_register(int address, const std::function<void()>& run_word)
{
    if (stage_ != Stage::idle && stage_ != Stage::running)
        throw ModelError("register read during the cold start's own port sequence");
    if (reset_)
        return pins_.rdata;
    logic_.set_register_port(false, address, 0);
    refresh();
    const bool taken = run_to_wck_rise(pins_, run_word);
    const int value = pins_.rdata;
    logic_.set_register_port(false, reg::status, 0);
    refresh();
    if (!taken)
        throw ModelError("the word clock did not rise during a register read");
    return value;
}

// Reset is held, released, POL written once both reset synchronisers have
// let go, and read back, word for word as lrx::cold_start does it.
void Receiver::begin_cold_start(const BenchTiming& timing)
{
    set_reset(true);
    stage_ = Stage::reset;
    stage_word_ = word_ + static_cast<std::int64_t>(std::ceil(timing.reset_hold_us / word_us()));
}

void Receiver::before_word()
{
    if (stage_ == Stage::reset && word_ >= stage_word_) {
        set_reset(false);
        release_us_ = now_us();
        stage_ = Stage::settle;
        stage_word_ = word_ + static_cast<std::int64_t>(std::ceil(16 * word_us() / word_us()));
    }
    if (stage_ == Stage::settle && word_ >= stage_word_) {
        logic_.set_register_port(true, reg::pol, polarity_of(params_).register_value());
        refresh();
        stage_ = Stage::writing;
        port_words_ = 0;
    }
    if (stage_ == Stage::writing || stage_ == Stage::reading)
        wck_before_ = pins_.wck;
}

// Write and read each hold the port until a rising edge of wck has taken it.
void Receiver::after_word()
{
    if (stage_ != Stage::writing && stage_ != Stage::reading)
        return;
    ++port_words_;
    const bool taken = !wck_before_ && pins_.wck;

    if (stage_ == Stage::writing && taken) {
        logic_.set_register_port(false, reg::pol, 0);
        refresh();
        stage_ = Stage::reading;
        port_words_ = 0;
    } else if (stage_ == Stage::reading && taken) {
        const int value = pins_.rdata;
        logic_.set_register_port(false, reg::status, 0);
        refresh();
        const int pol = polarity_of(params_).register_value();
        if ((value & 0xf) != pol)
            throw ModelError("POL reads back " + std::to_string(value) + " after writing " + std::to_string(pol));
        stage_ = Stage::running;
    } else if (port_words_ >= 4) {
        throw ModelError(std::string("the word clock did not rise during a register ") +
                         (stage_ == Stage::writing ? "write" : "read"));
    }
}

// -----------------------------------------------------------------------------
// Words
// -----------------------------------------------------------------------------
Step Receiver::step_word()
{
    before_word();

    const Controls controls{pins_.pd, pins_.cal, pins_.codes};
    Step step;
    step.first_bit = core_.next_bit();
    step.compared = !controls.pd && pins_.data_valid;
    if (!controls.pd && powered_down_)
        pd_fall_ps_ = core_.bit_time_ps(step.first_bit);
    powered_down_ = controls.pd;

    step.word = core_.step(controls);
    if (!controls.pd)
        core_bits_ += 8;
    if (output_)
        record(controls, step.word, step.first_bit);

    // ck4 stands still while reset is held
    if (!reset_)
        logic_.clock(step.word);
    ++word_;
    refresh();
    trace();

    after_word();
    return step;
}

double Receiver::tap_weight(int tap, int code) const
{
    return tap == 1 ? params_.tap1_mv_per_code * code + params_.tap1_zero_mv
                    : params_.tap2_mv_per_code * code + params_.tap2_zero_mv;
}

// The output's taps switch at the nominal instants, so the jitter of the
// core's own taps (8 sigma at most) does not show in the wave.
void Receiver::record(const Controls& controls, const Word& word, std::int64_t first_bit)
{
    records_.push_back({first_bit / 8, controls.pd, controls.cal,
                        {controls.codes.trim[data_even], controls.codes.trim[data_odd]}, pd_fall_ps_});
    if (controls.pd)
        return;

    const double w1 = tap_weight(1, controls.codes.h1);
    const double w2 = tap_weight(2, controls.codes.h2);
    for (int b = 0; b < 8; ++b) {
        const std::int64_t n = first_bit + b;
        const std::size_t own = static_cast<std::size_t>(n & 1);
        const std::size_t other = 1 - own;
        const double decided = core_.bit_time_ps(n) + params_.decision_ps;
        const double sign = (word.q >> b) & 1 ? 1.0 : -1.0;
        tap1_[other].schedule(decided, sign * w1);
        tap2_[own].schedule(decided, sign * w2);
        decided_.push_back(n);
    }
}

// -----------------------------------------------------------------------------
// Output
// -----------------------------------------------------------------------------
void Receiver::start_output()
{
    output_ = true;
}

// Bit n owns the times within half a unit interval of its sampling instant.
bool Receiver::output_ready(double t_ps) const
{
    const auto n = static_cast<std::int64_t>(std::floor((t_ps - options_.phase_ps) / params_.ui_ps + 0.5));
    if (n >= core_.next_bit())
        return false;
    const auto sample = static_cast<std::int64_t>(std::floor(t_ps / params_.fe_dt_ps));
    return sample + 1 < probe_.fed_end();
}

double Receiver::output_mv(double t_ps)
{
    const auto n = static_cast<std::int64_t>(std::floor((t_ps - options_.phase_ps) / params_.ui_ps + 0.5));
    const std::int64_t word = floor_div(n, 8);
    while (!records_.empty() && records_.front().word < word)
        records_.pop_front();

    double value = 0.0;
    if (!records_.empty() && records_.front().word == word && !records_.front().pd) {
        const WordRecord& record = records_.front();
        const int phase = static_cast<int>(n & 1);
        const auto own = static_cast<std::size_t>(phase);
        const double cold_ps = params_.cold_settle_us * 1e6;
        const double bias_ps = record.pd_fall_ps + params_.bias_settle_ns * 1e3;

        double y = 0.0;
        if (t_ps >= cold_ps && t_ps >= bias_ps) {
            const double signal = record.cal ? params_.path_offset_cal_mv[own]
                                             : probe_.front_end(phase, t_ps) + params_.path_offset_data_mv[own];
            y = signal + tap1_[own].value(t_ps) + tap2_[own].value(t_ps);
        }
        const Slicer slicer = phase ? data_odd : data_even;
        value = y - params_.slicer_offset_mv[slicer] - params_.trim_at(record.trim[own]);
    }

    // The probe is stepped powered down only to let it drop old samples.
    const Controls idle{true, false, Codes{}};
    while (probe_.bit_time_ps(probe_.next_bit() + 8) + params_.fe_dt_ps <= t_ps)
        probe_.step(idle);
    return value;
}

std::vector<std::int64_t> Receiver::take_decided_bits()
{
    std::vector<std::int64_t> bits;
    bits.swap(decided_);
    return bits;
}

// -----------------------------------------------------------------------------
// Trace
// -----------------------------------------------------------------------------
void Receiver::open_trace(const std::string& path, double origin_us)
{
    trace_ = std::make_unique<std::ofstream>(path);
    if (!*trace_)
        throw ModelError("cannot write trace " + path);
    trace_origin_us_ = origin_us;
    *trace_ << "time_us,rst,sleep,state,pd,cal,data_valid,prbs_lock,cal_fail,ctle,h1,h2,dlev,"
               "trim_de,trim_do,trim_ee,trim_eo\n";
    traced_.clear();
    trace();
}

void Receiver::flush_trace()
{
    if (trace_)
        trace_->flush();
}

// one row whenever a pin or code changes, as lrx::Link writes it
void Receiver::trace()
{
    if (!trace_)
        return;
    const auto& c = pins_.codes;
    char row[160];
    std::snprintf(row, sizeof row, "%d,%d,%s,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d", reset_ ? 1 : 0, sleep_ ? 1 : 0,
                  state_name(state()), pins_.pd, pins_.cal, pins_.data_valid, pins_.prbs_lock, pins_.cal_fail,
                  c.ctle, c.h1, c.h2, c.dlev, c.trim[0], c.trim[1], c.trim[2], c.trim[3]);
    if (traced_ == row)
        return;
    traced_ = row;
    char time[32];
    std::snprintf(time, sizeof time, "%.5f,", now_us() - trace_origin_us_);
    *trace_ << time << row << '\n';
    if (!*trace_)
        throw ModelError("writing the trace failed");
}

}  // namespace lrx::ami
