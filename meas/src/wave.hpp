// =============================================================================
// wave.hpp    ngspice wrdata tables and interpolated traces
// =============================================================================
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

namespace lrx {

enum class Direction { rising, falling, either };

// One signal against time, linear between the simulator's own points.
class Trace {
public:
    Trace(std::vector<double> time, std::vector<double> value, std::string name);

    const std::string& name() const { return name_; }
    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& value() const { return value_; }
    double start() const { return time_.front(); }
    double end() const { return time_.back(); }

    bool covers(double t) const { return t >= start() && t <= end(); }
    void require_span(double from, double to, const std::string& what) const;
    std::size_t points_within(double from, double to) const;

    double at(double t) const;
    double integral(double from, double to) const;
    double integral_abs(double from, double to) const;
    std::vector<double> rising_crossings(double level) const;

    // The first passage through level strictly after the time given. A signal
    // that only touches the level is not a crossing.
    std::optional<double> first_crossing(double level, double after, Direction direction) const;

private:
    std::size_t segment(double t) const;

    std::vector<double> time_;
    std::vector<double> value_;
    std::string name_;
};

// A wrdata file written with wr_singlescale and wr_vecnames.
class Waveform {
public:
    static Waveform read(const std::string& path);

    const std::string& path() const { return path_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return time_.size(); }

    std::size_t column(const std::string& name) const;
    Trace trace(const std::string& positive, const std::string& negative = "") const;

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<double> time_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace lrx
