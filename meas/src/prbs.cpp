// =============================================================================
// prbs.cpp    PRBS7 generator and transmitter PWL sources
// =============================================================================
#include "prbs.hpp"

#include "text.hpp"

#include <cstdio>

namespace lrx {

// -----------------------------------------------------------------------------
// Generator
// -----------------------------------------------------------------------------
Prbs7::Prbs7(int seed)
{
    if (seed < 1 || seed > 127)
        throw MeasError("PRBS7 seed " + std::to_string(seed) + " is outside 1..127");
    state_ = static_cast<unsigned>(seed);
}

int Prbs7::next()
{
    const unsigned bit = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
    state_ = ((state_ << 1) | bit) & 0x7fu;
    return static_cast<int>(bit);
}

std::vector<int> prbs7_bits(int seed, std::size_t count)
{
    Prbs7 generator(seed);
    std::vector<int> bits(count);
    for (auto& bit : bits)
        bit = generator.next();
    return bits;
}

// -----------------------------------------------------------------------------
// PWL sources
// -----------------------------------------------------------------------------
std::vector<std::pair<double, double>> tx_points(const std::vector<int>& bits, const TxPattern& pattern, int sign)
{
    if (!(pattern.ui > 0.0) || !(pattern.edge > 0.0) || !(pattern.edge < pattern.ui))
        throw MeasError("the edge must be positive and shorter than the unit interval");
    if (!(pattern.lead > 0.0))
        throw MeasError("--lead must be positive");
    if (bits.empty())
        throw MeasError("no bits to send");

    auto level = [&](int bit) { return pattern.common_mode + sign * (bit ? pattern.amplitude : -pattern.amplitude); };

    std::vector<std::pair<double, double>> points;
    points.emplace_back(0.0, pattern.common_mode);
    points.emplace_back(pattern.lead, pattern.common_mode);

    // Only bits that change the level add a ramp. The first ramp starts from cm.
    double previous = pattern.common_mode;
    for (std::size_t i = 0; i < bits.size(); ++i) {
        const double boundary = pattern.lead + static_cast<double>(i) * pattern.ui;
        const double now = level(bits[i]);
        if (now == previous)
            continue;
        if (i > 0)
            points.emplace_back(boundary, previous);
        points.emplace_back(boundary + pattern.edge, now);
        previous = now;
    }
    points.emplace_back(pattern.lead + static_cast<double>(bits.size()) * pattern.ui, previous);
    return points;
}

void write_tx_sources(std::ostream& out, const std::vector<int>& bits, const TxPattern& pattern, TxSource form)
{
    const struct {
        const char* name;
        const std::string& node;
        int sign;
    } sides[] = {{"tx_p", pattern.node_p, +1}, {"tx_n", pattern.node_n, -1}};

    // A pwl source makes each corner a breakpoint of the transient, after
    // which ngspice restarts at a tenth of its step. The same points as a
    // behavioural source of time set none, so the step control alone places
    // the time points. pwl() extends its first and last segments beyond the
    // points, and both are flat here: cm before the first bit, and the last
    // level held from the end of the last ramp to the end of the last bit.
    const bool expression = form == TxSource::expression;
    const char* separator = expression ? "," : "";
    char text[64];
    for (const auto& side : sides) {
        if (expression)
            out << 'B' << side.name << ' ' << side.node << " 0 v = pwl(time,\n";
        else
            out << 'V' << side.name << ' ' << side.node << " 0 pwl(\n";
        const auto points = tx_points(bits, pattern, side.sign);
        for (std::size_t i = 0; i < points.size(); i += 4) {
            out << '+';
            for (std::size_t j = i; j < points.size() && j < i + 4; ++j) {
                const bool last = j + 1 == points.size();
                std::snprintf(text, sizeof text, " %.12g%s %.9g%s", points[j].first, separator, points[j].second,
                              last ? "" : separator);
                out << text;
            }
            out << '\n';
        }
        out << "+ )\n";
    }
}

}  // namespace lrx
