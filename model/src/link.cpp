// =============================================================================
// link.cpp    core and Verilated logic closed word by word
// =============================================================================
#include "link.hpp"

#include "prbs.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>

namespace lrx {

namespace {

constexpr std::size_t feed_block = 16384;

CoreOptions core_options(const LinkOptions& options)
{
    CoreOptions core;
    core.phase_ps = options.phase_ps;
    core.noise = options.noise;
    core.jitter = options.jitter;
    core.seed = static_cast<std::uint64_t>(options.seed);
    return core;
}

}  // namespace

Link::Link(const Params& params, const Pulse& pulse, const LinkOptions& options)
    : params_(params),
      pattern_(pulse, params, prbs7_bits(options.seed, 127), true, 0.0),
      core_(params, core_options(options)),
      options_(options),
      block_(feed_block)
{
    if (!options.trace_path.empty()) {
        trace_ = std::make_unique<std::ofstream>(options.trace_path);
        if (!*trace_)
            throw ModelError("cannot write trace " + options.trace_path);
        *trace_ << "time_us,rst,sleep,state,pd,cal,data_valid,prbs_lock,cal_fail,ctle,h1,h2,dlev,"
                   "trim_de,trim_do,trim_ee,trim_eo\n";
    }
    refresh();
    trace();
}

double Link::now_us() const
{
    return static_cast<double>(word_) * word_us();
}

void Link::refresh()
{
    pins_ = logic_.pins();
    states_seen_ |= 1u << state();
}

// -----------------------------------------------------------------------------
// Pins and registers
// -----------------------------------------------------------------------------
void Link::set_reset(bool high)
{
    reset_ = high;
    logic_.set_reset(high);
    refresh();
    trace();
}

void Link::set_sleep(bool high)
{
    sleep_ = high;
    logic_.set_sleep(high);
    refresh();
    trace();
}

// The strobe is held until one rising edge of wck has taken it.
void Link::write_register(int address, int value)
{
    if (reset_)
        throw ModelError("register write while reset is held");
    logic_.set_register_port(true, address, value);
    refresh();
    const bool taken = run_to_wck_rise(pins_, [this] { run_word(); });
    logic_.set_register_port(false, reg::status, 0);
    refresh();
    if (!taken)
        throw ModelError("the word clock did not rise during a register write");
}

// The address is held until one rising edge of wck has taken it, since
// reg_rdata is registered. ck4 stands still under reset, and the port then
// reads 0 whatever the address.
int Link::read_register(int address)
{
    if (reset_)
        return pins_.rdata;
    logic_.set_register_port(false, address, 0);
    refresh();
    const bool taken = run_to_wck_rise(pins_, [this] { run_word(); });
    const int value = pins_.rdata;
    logic_.set_register_port(false, reg::status, 0);
    refresh();
    if (!taken)
        throw ModelError("the word clock did not rise during a register read");
    return value;
}

// -----------------------------------------------------------------------------
// Words
// -----------------------------------------------------------------------------
void Link::feed()
{
    const std::int64_t last = core_.last_needed();
    while (!fed_ || core_.fed_end() <= last) {
        std::int64_t first = core_.fed_end();
        if (!fed_ || first < core_.first_needed())
            first = core_.first_needed();
        const std::size_t count = std::max<std::size_t>(feed_block, static_cast<std::size_t>(last + 1 - first));
        block_.resize(count);
        const auto start = std::chrono::steady_clock::now();
        pattern_.fill(first, count, block_.data());
        pattern_seconds_ += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        core_.feed(first, block_.data(), count);
        fed_ = true;
    }
}

void Link::run_word()
{
    const Controls controls{pins_.pd, pins_.cal, pins_.codes};
    Word word;
    if (controls.pd) {
        word = core_.step(controls);
    } else {
        const auto start = std::chrono::steady_clock::now();
        feed();
        word = core_.step(controls);
        core_seconds_ += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        core_bits_ += 8;
    }

    // bits against the pattern
    if (!controls.pd && pins_.data_valid) {
        for (int b = 0; b < 8; ++b) {
            const std::int64_t n = 8 * word_ + b;
            const int sent = pattern_.bit(n);
            if (((word.q >> b) & 1) != sent) {
                ++errors_;
                last_error_us_ = static_cast<double>(n + 1) * params_.ui_ps * 1e-6;
            }
        }
        checked_ += 8;
    }

    // ck4 stands still while reset is held
    if (!reset_)
        logic_.clock(word);
    ++word_;
    refresh();
    trace();
}

void Link::run_for(double us)
{
    const auto words = static_cast<std::int64_t>(std::ceil(us / word_us()));
    for (std::int64_t i = 0; i < words; ++i)
        run_word();
}

bool Link::run_until(const std::function<bool(const LogicPins&)>& done, double limit_us)
{
    const double stop = now_us() + limit_us;
    while (!done(pins_)) {
        if (now_us() >= stop)
            return false;
        run_word();
    }
    return true;
}

void Link::restart_check()
{
    errors_ = 0;
    checked_ = 0;
    last_error_us_ = -1.0;
}

// one row whenever a pin or code changes
void Link::trace()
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
    std::snprintf(time, sizeof time, "%.5f,", now_us());
    *trace_ << time << row << '\n';
}

// -----------------------------------------------------------------------------
// Bench sequences
// -----------------------------------------------------------------------------
Settling settle_data(Link& link, double start_us, double window_us, const BenchTiming& timing)
{
    Settling result;
    const double stop = start_us + window_us;
    const bool declared = link.run_until(
        [](const LogicPins& pins) { return pins.data_valid || pins.cal_fail; }, std::max(0.0, stop - link.now_us()));
    if (!declared || !link.pins().data_valid)
        return result;
    result.declared = true;
    result.declared_us = link.now_us() - start_us;

    link.restart_check();
    double clean_from = link.now_us();
    while (link.now_us() < stop) {
        link.run_word();
        if (link.last_error_us() >= 0.0)
            clean_from = std::max(clean_from, link.last_error_us());
        if (link.now_us() - clean_from >= timing.check_us) {
            result.error_free = true;
            break;
        }
    }
    result.ready_us = clean_from - start_us;
    result.errors = link.errors();
    result.bits = link.bits_checked();
    return result;
}

double cold_start(Link& link, const Params& params, const BenchTiming& timing)
{
    link.set_reset(true);
    link.run_for(timing.reset_hold_us);
    link.set_reset(false);
    const double release = link.now_us();

    // Both reset synchronisers must let go before a write is taken.
    link.run_for(16 * link.word_us());
    const int pol = polarity_of(params).register_value();
    link.write_register(reg::pol, pol);
    if ((link.read_register(reg::pol) & 0xf) != pol)
        throw ModelError("POL reads back " + std::to_string(link.read_register(reg::pol)) + " after writing " +
                         std::to_string(pol));
    return release;
}

// Cold wait, bias wait, calibration time-out and adaptation window, read
// back from the registers, and the same again as a margin.
double training_bound_us(Link& link)
{
    const double word_clock_us = 2.0 * link.word_us();
    const double cold = 64.0 * link.read_register(reg::t_cold);
    const double bias = link.read_register(reg::t_bias);
    const double cal = 64.0 * link.read_register(reg::t_cal);
    const double adapt = 64.0 * link.read_register(reg::t_adapt);
    return 2.0 * (cold + bias + cal + adapt) * word_clock_us;
}

}  // namespace lrx
