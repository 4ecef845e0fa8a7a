// =============================================================================
// wave.cpp    ngspice wrdata tables and interpolated traces
// =============================================================================
#include "wave.hpp"

#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>

namespace lrx {

namespace {

std::string seconds(double t)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g s", t);
    return text;
}

}  // namespace

// -----------------------------------------------------------------------------
// Trace
// -----------------------------------------------------------------------------
Trace::Trace(std::vector<double> time, std::vector<double> value, std::string name)
    : time_(std::move(time)), value_(std::move(value)), name_(std::move(name))
{
    if (time_.size() != value_.size())
        throw MeasError(name_ + ": time and value lengths differ");
    if (time_.size() < 2)
        throw MeasError(name_ + ": fewer than two points");
    for (std::size_t i = 1; i < time_.size(); ++i)
        if (!(time_[i] > time_[i - 1]))
            throw MeasError(name_ + ": time does not increase at point " + std::to_string(i));
}

void Trace::require_span(double from, double to, const std::string& what) const
{
    if (!(from <= to))
        throw MeasError(what + ": window starts at " + seconds(from) + ", after its end " + seconds(to));
    if (!covers(from) || !covers(to))
        throw MeasError(what + ": " + name_ + " runs from " + seconds(start()) + " to " + seconds(end()) +
                        " and does not cover " + seconds(from) + " to " + seconds(to) + " (truncated waveform?)");
}

std::size_t Trace::points_within(double from, double to) const
{
    const auto first = std::lower_bound(time_.begin(), time_.end(), from);
    const auto last = std::upper_bound(time_.begin(), time_.end(), to);
    return last > first ? static_cast<std::size_t>(last - first) : 0;
}

// index i of the segment [time_[i], time_[i + 1]] that holds t
std::size_t Trace::segment(double t) const
{
    const auto upper = std::upper_bound(time_.begin(), time_.end(), t);
    std::size_t i = static_cast<std::size_t>(upper - time_.begin());
    if (i == 0)
        return 0;
    return std::min(i - 1, time_.size() - 2);
}

double Trace::at(double t) const
{
    if (!covers(t))
        throw MeasError(name_ + ": time " + seconds(t) + " lies outside the waveform (" + seconds(start()) +
                        " to " + seconds(end()) + ")");
    const std::size_t i = segment(t);
    const double t0 = time_[i], t1 = time_[i + 1];
    const double f = (t - t0) / (t1 - t0);
    return value_[i] + f * (value_[i + 1] - value_[i]);
}

// Trapezoids over the file's own points, with interpolated end points.
double Trace::integral(double from, double to) const
{
    require_span(from, to, "integral");
    double sum = 0.0;
    double t_previous = from, v_previous = at(from);
    for (std::size_t i = segment(from) + 1; i < time_.size() && time_[i] < to; ++i) {
        if (time_[i] <= from)
            continue;
        sum += 0.5 * (v_previous + value_[i]) * (time_[i] - t_previous);
        t_previous = time_[i];
        v_previous = value_[i];
    }
    sum += 0.5 * (v_previous + at(to)) * (to - t_previous);
    return sum;
}

// Each segment is split at its zero crossing, so the result is exact for
// the piecewise-linear trace.
double Trace::integral_abs(double from, double to) const
{
    require_span(from, to, "integral");
    auto piece = [](double t0, double v0, double t1, double v1) {
        if ((v0 >= 0.0) == (v1 >= 0.0))
            return 0.5 * std::fabs(v0 + v1) * (t1 - t0);
        const double tz = t0 + (t1 - t0) * v0 / (v0 - v1);
        return 0.5 * std::fabs(v0) * (tz - t0) + 0.5 * std::fabs(v1) * (t1 - tz);
    };
    double sum = 0.0;
    double t_previous = from, v_previous = at(from);
    for (std::size_t i = segment(from) + 1; i < time_.size() && time_[i] < to; ++i) {
        if (time_[i] <= from)
            continue;
        sum += piece(t_previous, v_previous, time_[i], value_[i]);
        t_previous = time_[i];
        v_previous = value_[i];
    }
    sum += piece(t_previous, v_previous, to, at(to));
    return sum;
}

std::vector<double> Trace::rising_crossings(double level) const
{
    std::vector<double> crossings;
    for (std::size_t i = 0; i + 1 < time_.size(); ++i) {
        const double v0 = value_[i], v1 = value_[i + 1];
        if (v0 < level && v1 >= level)
            crossings.push_back(time_[i] + (time_[i + 1] - time_[i]) * (level - v0) / (v1 - v0));
    }
    return crossings;
}

// The side is the last one the signal was strictly on. A passage is found
// when the signal reaches the opposite side, and it is timed where the level
// was first reached after leaving the old side. A signal sitting on the level
// at the start time takes its side from where it goes next.
std::optional<double> Trace::first_crossing(double level, double after, Direction direction) const
{
    if (!covers(after))
        throw MeasError(name_ + ": start time " + seconds(after) + " lies outside the waveform (" + seconds(start()) +
                        " to " + seconds(end()) + ")");
    auto side_of = [&](double v) { return v > level ? 1 : (v < level ? -1 : 0); };

    double t_previous = after, v_previous = at(after);
    int side = side_of(v_previous);
    double reached = after;
    for (std::size_t i = segment(after) + 1; i < time_.size(); ++i) {
        if (time_[i] <= after)
            continue;
        const double t = time_[i], v = value_[i];
        const int now = side_of(v);
        if (side != 0 && now == -side) {
            const double when = side_of(v_previous) == side
                                    ? t_previous + (t - t_previous) * (v_previous - level) / (v_previous - v)
                                    : reached;
            const bool wanted = direction == Direction::either || (side < 0) == (direction == Direction::rising);
            if (wanted)
                return when;
        }
        if (now == 0 && side_of(v_previous) != 0)
            reached = t;
        if (now != 0)
            side = now;
        t_previous = t;
        v_previous = v;
    }
    return std::nullopt;
}

// -----------------------------------------------------------------------------
// Waveform
// -----------------------------------------------------------------------------
Waveform Waveform::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError("cannot read waveform " + path);

    Waveform wave;
    wave.path_ = path;
    std::string line;
    std::size_t number = 0;

    // column names
    while (wave.names_.empty() && std::getline(file, line)) {
        ++number;
        wave.names_ = split_blanks(line);
    }
    if (wave.names_.empty())
        throw MeasError("waveform " + path + " is empty");
    double probe = 0.0;
    if (parse_number(wave.names_[0], probe))
        throw MeasError(path + ": first line holds numbers, not column names (write it with 'set wr_vecnames')");
    if (lower(wave.names_[0]) != "time")
        throw MeasError(path + ": first column is '" + wave.names_[0] + "', not time");
    if (wave.names_.size() < 2)
        throw MeasError(path + ": no signal columns");
    for (std::size_t i = 0; i < wave.names_.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (lower(wave.names_[i]) == lower(wave.names_[j]))
                throw MeasError(path + ": column name '" + wave.names_[i] + "' appears twice");

    // rows
    const std::size_t width = wave.names_.size();
    wave.columns_.assign(width - 1, {});
    while (std::getline(file, line)) {
        ++number;
        const auto tokens = split_blanks(line);
        if (tokens.empty())
            continue;
        const std::string where = path + ":" + std::to_string(number);
        if (tokens.size() != width)
            throw MeasError(where + ": " + std::to_string(tokens.size()) + " fields where the header has " +
                            std::to_string(width));
        double t = 0.0;
        if (!parse_number(tokens[0], t))
            throw MeasError(where + ": time '" + tokens[0] + "' is not a finite number");
        if (!wave.time_.empty() && !(t > wave.time_.back()))
            throw MeasError(where + ": time " + tokens[0] + " does not increase");
        wave.time_.push_back(t);
        for (std::size_t c = 1; c < width; ++c) {
            double v = 0.0;
            if (!parse_number(tokens[c], v))
                throw MeasError(where + ": " + wave.names_[c] + " value '" + tokens[c] + "' is not a finite number");
            wave.columns_[c - 1].push_back(v);
        }
    }
    if (wave.time_.size() < 2)
        throw MeasError(path + ": fewer than two rows of data");
    return wave;
}

std::size_t Waveform::column(const std::string& name) const
{
    const std::string key = lower(name);
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (lower(names_[i]) == key)
            return i - 1;
    std::string known;
    for (std::size_t i = 1; i < names_.size(); ++i)
        known += (i > 1 ? " " : "") + names_[i];
    throw MeasError(path_ + ": no column '" + name + "' (columns: " + known + ")");
}

Trace Waveform::trace(const std::string& positive, const std::string& negative) const
{
    std::vector<double> value = columns_[column(positive)];
    std::string name = positive;
    if (!negative.empty()) {
        const auto& minus = columns_[column(negative)];
        for (std::size_t i = 0; i < value.size(); ++i)
            value[i] -= minus[i];
        name += " - " + negative;
    }
    return Trace(time_, std::move(value), name);
}

}  // namespace lrx
