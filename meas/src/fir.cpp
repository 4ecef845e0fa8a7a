// =============================================================================
// fir.cpp    front-end FIR fit, static curve and pulse sums
// =============================================================================
#include "fir.hpp"

#include "pulse.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace lrx {

// -----------------------------------------------------------------------------
// FIR fit
// -----------------------------------------------------------------------------
FirFit fit_fir(const Trace& input, const Trace& output, const FirWindow& window)
{
    const int taps = window.taps;
    if (taps < 2)
        throw MeasError("fir: need at least 2 taps");
    if (!(window.step > 0.0))
        throw MeasError("fir: the step must be positive");
    if (!(window.ridge >= 0.0) || !(window.ridge < 1.0))
        throw MeasError("fir: the ridge must lie in [0, 1)");
    if (!(window.smooth >= 0.0) || !(window.smooth < 1.0))
        throw MeasError("fir: the smoothing weight must lie in [0, 1)");
    if (!(window.to > window.from))
        throw MeasError("fir: the window must end after it starts");
    const double history = (taps - 1) * window.step;
    input.require_span(window.from - history, window.to, "fir input");
    output.require_span(window.from, window.to, "fir output");

    const std::size_t rows = static_cast<std::size_t>(std::floor((window.to - window.from) / window.step + 1e-9)) + 1;
    const std::size_t unknowns = static_cast<std::size_t>(taps) + 1;
    if (rows < 4 * unknowns)
        throw MeasError("fir: " + std::to_string(rows) + " samples fall in the window, fewer than 4 x " +
                        std::to_string(unknowns) + " unknowns");

    // The input on one grid, oldest first, so that x(t_n - k step) is
    // samples[n + taps - 1 - k].
    std::vector<double> samples(rows + taps - 1), y(rows);
    for (std::size_t i = 0; i < samples.size(); ++i)
        samples[i] = input.at(window.from - history + static_cast<double>(i) * window.step);
    for (std::size_t n = 0; n < rows; ++n)
        y[n] = output.at(window.from + static_cast<double>(n) * window.step);

    // normal equations, unknown 0 the offset
    std::vector<double> normal(unknowns * unknowns, 0.0), rhs(unknowns, 0.0), row(unknowns);
    for (std::size_t n = 0; n < rows; ++n) {
        row[0] = 1.0;
        for (int k = 0; k < taps; ++k)
            row[k + 1] = samples[n + taps - 1 - k];
        for (std::size_t r = 0; r < unknowns; ++r) {
            rhs[r] += row[r] * y[n];
            for (std::size_t c = r; c < unknowns; ++c)
                normal[r * unknowns + c] += row[r] * row[c];
        }
    }
    for (std::size_t r = 0; r < unknowns; ++r)
        for (std::size_t c = 0; c < r; ++c)
            normal[r * unknowns + c] = normal[c * unknowns + r];

    // Both penalties scale with the input's variance, so a common level on
    // the input does not weaken them.
    double mean = 0.0, variance = 0.0;
    for (double v : samples)
        mean += v;
    mean /= static_cast<double>(samples.size());
    for (double v : samples)
        variance += (v - mean) * (v - mean);
    variance /= static_cast<double>(samples.size());
    if (!(variance > 0.0))
        throw MeasError("fir: the input carries no signal in the window");
    const double scale = variance * static_cast<double>(rows);
    for (std::size_t k = 1; k < unknowns; ++k)
        normal[k * unknowns + k] += window.ridge * scale;

    // curvature, h_{k-1} - 2 h_k + h_{k+1}, summed in squares
    const double weights[3] = {1.0, -2.0, 1.0};
    for (std::size_t k = 2; k + 1 < unknowns; ++k)
        for (int i = 0; i < 3; ++i)
            for (int j = 0; j < 3; ++j)
                normal[(k - 1 + i) * unknowns + (k - 1 + j)] += window.smooth * scale * weights[i] * weights[j];

    const auto solution = cholesky_solve(normal, rhs);

    FirFit fit;
    fit.offset = solution[0];
    fit.taps.assign(solution.begin() + 1, solution.end());
    fit.samples = rows;
    for (double h : fit.taps)
        fit.gain += h;

    double square_sum = 0.0, level = 0.0;
    for (double v : y)
        level += v;
    level /= static_cast<double>(rows);
    for (std::size_t n = 0; n < rows; ++n) {
        double model = fit.offset;
        for (int k = 0; k < taps; ++k)
            model += fit.taps[k] * samples[n + taps - 1 - k];
        square_sum += (y[n] - model) * (y[n] - model);
        fit.output_rms += (y[n] - level) * (y[n] - level);
    }
    fit.fit_rms = std::sqrt(square_sum / static_cast<double>(rows));
    fit.output_rms = std::sqrt(fit.output_rms / static_cast<double>(rows));

    double largest = 0.0, largest_tail = 0.0;
    const int tail_from = taps - std::max(1, taps / 10);
    for (int k = 0; k < taps; ++k) {
        const double size = std::fabs(fit.taps[k]);
        if (size > largest) {
            largest = size;
            fit.peak_index = k;
        }
        if (k >= tail_from)
            largest_tail = std::max(largest_tail, size);
    }
    fit.tail = largest > 0.0 ? largest_tail / largest : 0.0;
    return fit;
}

// -----------------------------------------------------------------------------
// Front-end parameters
// -----------------------------------------------------------------------------
FrontEnd read_front_end(const std::string& path)
{
    std::map<std::string, std::vector<double>> found;
    const std::vector<std::string> wanted = {"fe_dt_ps", "fe_fir", "dc_in_mv", "dc_out_mv"};

    for_each_record(path, "parameter file", [&](const Record& record) {
        std::vector<std::string> tokens;
        for (const auto& token : record.tokens) {
            if (token[0] == '#')
                break;
            tokens.push_back(token);
        }
        if (tokens.empty() || std::find(wanted.begin(), wanted.end(), tokens[0]) == wanted.end())
            return;
        if (found.count(tokens[0]))
            throw MeasError(record.where + ": key " + tokens[0] + " appears twice");
        if (tokens.size() < 2)
            throw MeasError(record.where + ": key " + tokens[0] + " has no values");
        std::vector<double> values;
        for (std::size_t i = 1; i < tokens.size(); ++i) {
            double value = 0.0;
            if (!parse_number(tokens[i], value))
                throw MeasError(record.where + ": " + tokens[0] + " value '" + tokens[i] + "' is not a finite number");
            values.push_back(value);
        }
        found[tokens[0]] = values;
    });
    for (const auto& key : wanted)
        if (!found.count(key))
            throw MeasError(path + ": key " + key + " is missing");

    FrontEnd front;
    if (found["fe_dt_ps"].size() != 1 || !(found["fe_dt_ps"][0] > 0.0))
        throw MeasError(path + ": fe_dt_ps must be one positive value");
    front.step = found["fe_dt_ps"][0] * 1e-12;
    front.fir = found["fe_fir"];
    for (double v : found["dc_in_mv"])
        front.dc_in.push_back(v * 1e-3);
    for (double v : found["dc_out_mv"])
        front.dc_out.push_back(v * 1e-3);
    if (front.dc_in.size() != front.dc_out.size())
        throw MeasError(path + ": dc_in_mv has " + std::to_string(front.dc_in.size()) + " values and dc_out_mv " +
                        std::to_string(front.dc_out.size()));
    if (front.dc_in.size() < 2)
        throw MeasError(path + ": the DC table needs at least two points");
    for (std::size_t i = 1; i < front.dc_in.size(); ++i)
        if (!(front.dc_in[i] > front.dc_in[i - 1]))
            throw MeasError(path + ": dc_in_mv does not increase at value " + std::to_string(i + 1));

    double gain = 0.0;
    for (double h : front.fir)
        gain += h;
    double largest = 0.0;
    for (double h : front.fir)
        largest = std::max(largest, std::fabs(h));
    if (!(std::fabs(gain) > 1e-6 * largest) || !(largest > 0.0))
        throw MeasError(path + ": fe_fir sums to zero, so the DC gain cannot normalise it");
    return front;
}

double static_curve(const FrontEnd& front, double x)
{
    const auto& in = front.dc_in;
    const auto& out = front.dc_out;
    if (x <= in.front())
        return out.front();
    if (x >= in.back())
        return out.back();
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(in.begin(), in.end(), x) - in.begin()) - 1;
    const double f = (x - in[i]) / (in[i + 1] - in[i]);
    return out[i] + f * (out[i + 1] - out[i]);
}

double front_end_output(const FrontEnd& front, const Trace& input, double t, double offset)
{
    double u = 0.0, gain = 0.0;
    for (std::size_t k = 0; k < front.fir.size(); ++k) {
        u += front.fir[k] * input.at(t - static_cast<double>(k) * front.step);
        gain += front.fir[k];
    }
    return static_curve(front, u / gain) + offset;
}

ModelError compare_front_end(const FrontEnd& front, const Trace& input, const Trace& output,
                             const std::vector<Instant>& instants, double offset)
{
    if (instants.size() < 20)
        throw MeasError("fir-check: " + std::to_string(instants.size()) + " instants, fewer than 20");
    const double history = static_cast<double>(front.fir.size() - 1) * front.step;
    input.require_span(instants.front().time - history, instants.back().time, "fir-check input");
    output.require_span(instants.front().time, instants.back().time, "fir-check output");

    ModelError result;
    double square_sum = 0.0, signal_sum = 0.0;
    for (std::size_t i = 0; i < instants.size(); ++i) {
        const double t = instants[i].time;
        if (i > 0 && !(t > instants[i - 1].time))
            throw MeasError("fir-check: instant " + std::to_string(i + 1) + " does not follow the one before");
        const double actual = output.at(t);
        const double error = front_end_output(front, input, t, offset) - actual;
        square_sum += error * error;
        signal_sum += actual * actual;
        if (std::fabs(error) >= std::fabs(result.worst)) {
            result.worst = error;
            result.worst_time = t;
        }
    }
    result.samples = instants.size();
    result.rms = std::sqrt(square_sum / static_cast<double>(result.samples));
    result.signal_rms = std::sqrt(signal_sum / static_cast<double>(result.samples));
    return result;
}

// -----------------------------------------------------------------------------
// Pulse sums
// -----------------------------------------------------------------------------
PulseSum compare_pulse_sum(const Trace& pulse, const std::vector<int>& bits, double lead, double ui,
                           const Trace& wave, double from, double to, double step)
{
    if (!(ui > 0.0) || !(step > 0.0))
        throw MeasError("superpose: the unit interval and the step must be positive");
    if (!(to > from))
        throw MeasError("superpose: the window must end after it starts");
    const double pattern_end = lead + static_cast<double>(bits.size()) * ui;
    if (to > pattern_end)
        throw MeasError("superpose: the window ends after the pattern, where the transmitter holds its last bit");
    if (pulse.start() > 0.0)
        throw MeasError("superpose: the pulse starts after the bit it answers");
    wave.require_span(from, to, "superpose");

    auto sum_at = [&](double t) {
        double sum = 0.0;
        const double age_last = t - lead - pulse.end();
        const long first = std::max(0L, static_cast<long>(std::ceil(age_last / ui)));
        const long last = std::min(static_cast<long>(bits.size()) - 1, static_cast<long>(std::floor((t - lead) / ui)));
        for (long i = first; i <= last; ++i) {
            const double age = t - lead - static_cast<double>(i) * ui;
            if (age >= 0.0 && age <= pulse.end())
                sum += (2.0 * bits[static_cast<std::size_t>(i)] - 1.0) * pulse.at(age);
        }
        return sum;
    };

    PulseSum result;
    double square_sum = 0.0, signal_sum = 0.0;
    const std::size_t count = static_cast<std::size_t>(std::floor((to - from) / step + 1e-9)) + 1;
    for (std::size_t n = 0; n < count; ++n) {
        const double t = from + static_cast<double>(n) * step;
        const double actual = wave.at(t);
        const double error = sum_at(t) - actual;
        square_sum += error * error;
        signal_sum += actual * actual;
        if (std::fabs(error) >= std::fabs(result.worst)) {
            result.worst = error;
            result.worst_time = t;
        }
        ++result.samples;
    }
    if (result.samples < 20)
        throw MeasError("superpose: " + std::to_string(result.samples) + " samples, fewer than 20");
    result.rms = std::sqrt(square_sum / static_cast<double>(result.samples));
    result.signal_rms = std::sqrt(signal_sum / static_cast<double>(result.samples));
    return result;
}

}  // namespace lrx
