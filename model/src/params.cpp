// =============================================================================
// params.cpp    model parameter file and pad pulse
// =============================================================================
#include "params.hpp"

#include "text.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <numeric>

namespace lrx {

namespace {

// -----------------------------------------------------------------------------
// Keys
// -----------------------------------------------------------------------------
constexpr int any_count = -1;

struct Key {
    const char* name;
    int count;
};

const Key keys[] = {
    {"corner", 1},           {"ui_ps", 1},            {"fe_dt_ps", 1},          {"fe_fir", any_count},
    {"dc_in_mv", any_count}, {"dc_out_mv", any_count}, {"dc_out_odd_mv", any_count}, {"tap1_mv_per_code", 1}, {"tap1_zero_mv", 1},
    {"tap2_mv_per_code", 1}, {"tap2_zero_mv", 1},      {"tap_tau_ps", 1},       {"noise_mv_rms", 1},
    {"trim_mv", 64},         {"thr_mv", 64},           {"slicer_offset_mv", 4}, {"decision_ps", 1},
    {"clock_to_sample_ps", 1}, {"bias_settle_ns", 1},  {"cold_settle_us", 1},   {"rj_ps_rms", 1},
    {"dj_ps_pp", 1},
    {"path_offset_cal_mv", 2}, {"path_offset_data_mv", 2}, {"kick_from_ps", 1},    {"kick_dt_ps", 1},
    {"kick_even_mv", any_count}, {"kick_odd_mv", any_count},
};

struct Entry {
    std::vector<std::string> values;
    std::string where;
};

class Table {
public:
    Table(std::map<std::string, Entry> entries) : entries_(std::move(entries)) {}

    const std::string& word(const std::string& key) const { return entries_.at(key).values.front(); }

    std::vector<double> numbers(const std::string& key) const
    {
        const auto& entry = entries_.at(key);
        std::vector<double> result;
        for (const auto& token : entry.values) {
            double value = 0.0;
            if (!parse_number(token, value))
                throw ModelError(entry.where + ": " + key + " value '" + token + "' is not a finite number");
            result.push_back(value);
        }
        return result;
    }

    double number(const std::string& key) const { return numbers(key).front(); }

    template <std::size_t N>
    std::array<double, N> fixed(const std::string& key) const
    {
        const auto values = numbers(key);
        std::array<double, N> result{};
        std::copy(values.begin(), values.end(), result.begin());
        return result;
    }

    void require(bool ok, const std::string& key, const std::string& message) const
    {
        if (!ok)
            throw ModelError(entries_.at(key).where + ": " + key + " " + message);
    }

private:
    std::map<std::string, Entry> entries_;
};

bool increasing(const std::vector<double>& values)
{
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            return false;
    return true;
}

template <std::size_t N>
int monotonic_sign(const std::array<double, N>& values)
{
    bool up = true, down = true;
    for (std::size_t i = 1; i < N; ++i) {
        up = up && values[i] > values[i - 1];
        down = down && values[i] < values[i - 1];
    }
    return up ? 1 : (down ? -1 : 0);
}

}  // namespace

// -----------------------------------------------------------------------------
// Parameter file
// -----------------------------------------------------------------------------
double Params::fir_gain() const
{
    return std::accumulate(fe_fir.begin(), fe_fir.end(), 0.0);
}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot read parameter file " + path);

    std::map<std::string, Entry> entries;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        auto tokens = split_blanks(line);
        if (tokens.empty())
            continue;

        const std::string key = tokens.front();
        const auto known = std::find_if(std::begin(keys), std::end(keys), [&](const Key& k) { return key == k.name; });
        if (known == std::end(keys))
            throw ModelError(where + ": unknown key '" + key + "'");
        if (entries.count(key))
            throw ModelError(where + ": " + key + " appears a second time (first at " + entries[key].where + ")");

        tokens.erase(tokens.begin());
        const int count = static_cast<int>(tokens.size());
        if (known->count == any_count ? count < 1 : count != known->count)
            throw ModelError(where + ": " + key + " has " + std::to_string(count) + " values, expected " +
                             (known->count == any_count ? std::string("at least 1") : std::to_string(known->count)));
        entries[key] = {std::move(tokens), where};
    }
    if (file.bad())
        throw ModelError("reading parameter file " + path + " failed");

    std::string missing;
    for (const auto& key : keys)
        if (!entries.count(key.name))
            missing += std::string(missing.empty() ? "" : " ") + key.name;
    if (!missing.empty())
        throw ModelError(path + ": missing " + missing);

    const Table table(std::move(entries));
    Params p;
    p.corner = table.word("corner");
    p.ui_ps = table.number("ui_ps");
    p.fe_dt_ps = table.number("fe_dt_ps");
    p.fe_fir = table.numbers("fe_fir");
    p.dc_in_mv = table.numbers("dc_in_mv");
    p.dc_out_mv = table.numbers("dc_out_mv");
    p.dc_out_odd_mv = table.numbers("dc_out_odd_mv");
    p.tap1_mv_per_code = table.number("tap1_mv_per_code");
    p.tap1_zero_mv = table.number("tap1_zero_mv");
    p.tap2_mv_per_code = table.number("tap2_mv_per_code");
    p.tap2_zero_mv = table.number("tap2_zero_mv");
    p.tap_tau_ps = table.number("tap_tau_ps");
    p.noise_mv_rms = table.number("noise_mv_rms");
    p.trim_mv = table.fixed<64>("trim_mv");
    p.thr_mv = table.fixed<64>("thr_mv");
    p.slicer_offset_mv = table.fixed<4>("slicer_offset_mv");
    p.path_offset_cal_mv = table.fixed<2>("path_offset_cal_mv");
    p.path_offset_data_mv = table.fixed<2>("path_offset_data_mv");
    p.decision_ps = table.number("decision_ps");
    p.clock_to_sample_ps = table.number("clock_to_sample_ps");
    p.bias_settle_ns = table.number("bias_settle_ns");
    p.cold_settle_us = table.number("cold_settle_us");
    p.rj_ps_rms = table.number("rj_ps_rms");
    p.dj_ps_pp = table.number("dj_ps_pp");
    p.kick_from_ps = table.number("kick_from_ps");
    p.kick_dt_ps = table.number("kick_dt_ps");
    p.kick_even_mv = table.numbers("kick_even_mv");
    p.kick_odd_mv = table.numbers("kick_odd_mv");

    // ranges
    table.require(p.ui_ps > 0.0, "ui_ps", "must be positive");
    table.require(p.fe_dt_ps > 0.0 && p.fe_dt_ps <= p.ui_ps, "fe_dt_ps", "must be positive and at most ui_ps");
    table.require(p.fir_gain() > 0.0, "fe_fir", "must sum to a positive DC gain");
    table.require(p.dc_in_mv.size() >= 2, "dc_in_mv", "needs at least two points");
    table.require(p.dc_out_mv.size() == p.dc_in_mv.size(), "dc_out_mv",
                  "has " + std::to_string(p.dc_out_mv.size()) + " points where dc_in_mv has " +
                      std::to_string(p.dc_in_mv.size()));
    table.require(increasing(p.dc_in_mv), "dc_in_mv", "does not increase");
    table.require(increasing(p.dc_out_mv), "dc_out_mv", "does not increase");
    table.require(p.dc_out_odd_mv.size() == p.dc_in_mv.size(), "dc_out_odd_mv",
                  "has " + std::to_string(p.dc_out_odd_mv.size()) + " points where dc_in_mv has " +
                      std::to_string(p.dc_in_mv.size()));
    table.require(increasing(p.dc_out_odd_mv), "dc_out_odd_mv", "does not increase");
    table.require(p.dc_in_mv.front() <= 0.0 && p.dc_in_mv.back() >= 0.0, "dc_in_mv", "does not span zero");
    table.require(p.tap1_mv_per_code != 0.0, "tap1_mv_per_code", "is zero, so its polarity is unknown");
    table.require(p.tap2_mv_per_code != 0.0, "tap2_mv_per_code", "is zero, so its polarity is unknown");
    table.require(p.tap_tau_ps >= 0.0, "tap_tau_ps", "must not be negative");
    table.require(p.noise_mv_rms >= 0.0, "noise_mv_rms", "must not be negative");
    table.require(monotonic_sign(p.trim_mv) != 0, "trim_mv", "neither increases nor decreases throughout");
    table.require(monotonic_sign(p.thr_mv) != 0, "thr_mv", "neither increases nor decreases throughout");
    table.require(p.decision_ps >= 0.0, "decision_ps", "must not be negative");
    table.require(p.bias_settle_ns >= 0.0, "bias_settle_ns", "must not be negative");
    table.require(p.cold_settle_us >= 0.0, "cold_settle_us", "must not be negative");
    table.require(p.rj_ps_rms >= 0.0, "rj_ps_rms", "must not be negative");
    table.require(p.dj_ps_pp >= 0.0, "dj_ps_pp", "must not be negative");
    table.require(p.kick_dt_ps > 0.0, "kick_dt_ps", "must be positive");
    table.require(p.kick_even_mv.size() >= 2, "kick_even_mv", "needs at least two points");
    table.require(p.kick_odd_mv.size() == p.kick_even_mv.size(), "kick_odd_mv",
                  "has " + std::to_string(p.kick_odd_mv.size()) + " points where kick_even_mv has " +
                      std::to_string(p.kick_even_mv.size()));
    return p;
}

Polarity polarity_of(const Params& params)
{
    Polarity pol;
    pol.h1 = params.tap1_mv_per_code > 0.0;
    pol.h2 = params.tap2_mv_per_code > 0.0;
    pol.dlev = monotonic_sign(params.thr_mv) < 0;
    pol.trim = monotonic_sign(params.trim_mv) < 0;
    return pol;
}

// -----------------------------------------------------------------------------
// Pad pulse
// -----------------------------------------------------------------------------
Pulse read_pulse(const std::string& path, const Params& params)
{
    const auto wave = Waveform::read(path);
    if (wave.names().size() != 2)
        throw ModelError(path + ": expected the two columns 'time pad'");
    const auto trace = wave.trace("pad");
    const auto& time = trace.time();
    const auto& value = trace.value();

    // Times are in seconds, the grid in ps.
    const double dt = params.fe_dt_ps;
    const double first = time.front() * 1e12 / dt;
    if (std::fabs(first - std::round(first)) > 1e-3)
        throw ModelError(path + ": first time is not on the fe_dt_ps grid");
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double step = (time[i] - time[i - 1]) * 1e12;
        if (std::fabs(step - dt) > 1e-3 * dt)
            throw ModelError(path + ":" + std::to_string(i + 2) + ": time step " + std::to_string(step) +
                             " ps differs from fe_dt_ps " + std::to_string(dt));
    }

    // A pulse cut short loses its tail, which would go unnoticed in the sum.
    double peak = 0.0;
    for (double v : value)
        peak = std::max(peak, std::fabs(v));
    if (!(peak > 0.0))
        throw ModelError(path + ": the pulse is zero throughout");
    constexpr double end_fraction = 0.02;
    if (std::fabs(value.front()) > end_fraction * peak || std::fabs(value.back()) > end_fraction * peak)
        throw ModelError(path + ": the pulse does not decay to 2 % of its peak at both ends (truncated waveform?)");

    Pulse pulse;
    pulse.first_index = std::lround(first);
    pulse.volts = value;
    return pulse;
}

}  // namespace lrx
