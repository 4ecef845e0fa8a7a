// =============================================================================
// pattern.cpp    pad waveform of a bit stream
// =============================================================================
#include "pattern.hpp"

#include <algorithm>
#include <array>
#include <cmath>

namespace lrx {

namespace {

std::int64_t floor_div(std::int64_t a, std::int64_t b)
{
    const std::int64_t q = a / b;
    return (a % b != 0 && (a < 0) != (b < 0)) ? q - 1 : q;
}

std::int64_t grid_steps(double ps, double dt, const char* what)
{
    const double steps = ps / dt;
    if (std::fabs(steps - std::round(steps)) > 1e-6)
        throw ModelError(std::string(what) + " is not a whole number of fe_dt_ps steps");
    return std::llround(steps);
}

}  // namespace

PadPattern::PadPattern(const Pulse& pulse, const Params& params, std::vector<int> bits, bool repeat, double lead_ps)
    : pulse_(pulse.volts), bits_(std::move(bits)), repeat_(repeat)
{
    if (bits_.empty())
        throw ModelError("the pattern holds no bits");
    per_ui_ = grid_steps(params.ui_ps, params.fe_dt_ps, "ui_ps");
    origin_ = grid_steps(lead_ps, params.fe_dt_ps, "the pattern's start delay") + pulse.first_index;
    span_ = (static_cast<std::int64_t>(pulse_.size()) + per_ui_ - 1) / per_ui_;
    groups_ = (span_ + group_bits - 1) / group_bits;
    if (groups_ > max_groups)
        throw ModelError("the pad pulse spans " + std::to_string(span_) + " UI, more than the " +
                         std::to_string(group_bits * max_groups) + " that the pattern generator holds");

    // Each group of four neighbouring bits adds one row of the table, so a
    // sample costs one addition per group instead of one per bit. Groups of
    // four keep the table small enough to stay in cache.
    const std::size_t m = static_cast<std::size_t>(per_ui_);
    table_.assign(static_cast<std::size_t>(groups_) * patterns * m, 0.0);
    for (std::int64_t g = 0; g < groups_; ++g)
        for (int pattern = 0; pattern < patterns; ++pattern) {
            double* row = &table_[(static_cast<std::size_t>(g) * patterns + static_cast<std::size_t>(pattern)) * m];
            for (std::size_t b = 0; b < group_bits; ++b) {
                const double sign = (pattern >> b) & 1 ? 1.0 : -1.0;
                const std::size_t base = static_cast<std::size_t>((group_bits * g + b) * per_ui_);
                for (std::size_t j = 0; j < m && base + j < pulse_.size(); ++j)
                    row[j] += sign * pulse_[base + j];
            }
        }
}

int PadPattern::bit(std::int64_t n) const
{
    const auto size = static_cast<std::int64_t>(bits_.size());
    if (n < 0 || (!repeat_ && n >= size))
        return -1;
    return bits_[static_cast<std::size_t>(n % size)];
}

// Slot m holds the samples origin + m per_ui .. + per_ui - 1, where bit m
// starts and bits m - 1, m - 2, ... still ring.
void PadPattern::slot(std::int64_t m, double* __restrict out) const
{
    const std::size_t width = static_cast<std::size_t>(per_ui_);
    std::fill(out, out + width, 0.0);

    // bits m, m - 1, ... with -1 where none is sent
    const std::size_t depth = static_cast<std::size_t>(group_bits * groups_);
    std::array<int, group_bits * max_groups> recent;
    const auto size = static_cast<std::int64_t>(bits_.size());
    std::int64_t index = ((m % size) + size) % size;
    for (std::size_t k = 0; k < depth; ++k) {
        const std::int64_t n = m - static_cast<std::int64_t>(k);
        recent[k] = (n < 0 || (!repeat_ && n >= size)) ? -1 : bits_[static_cast<std::size_t>(index)];
        index = index == 0 ? size - 1 : index - 1;
    }

    const bool whole = recent[0] >= 0 && recent[static_cast<std::size_t>(span_ - 1)] >= 0;
    if (whole) {
        std::array<const double*, max_groups> rows;
        const std::size_t groups = static_cast<std::size_t>(groups_);
        for (std::size_t g = 0; g < groups; ++g) {
            std::size_t pattern = 0;
            for (std::size_t b = 0; b < group_bits; ++b)
                pattern |= (recent[group_bits * g + b] > 0 ? 1u : 0u) << b;
            rows[g] = &table_[(g * patterns + pattern) * width];
        }

        // Four samples at a time keep the sums in registers and independent.
        std::size_t j = 0;
        for (; j + 4 <= width; j += 4) {
            double s0 = 0.0, s1 = 0.0, s2 = 0.0, s3 = 0.0;
            for (std::size_t g = 0; g < groups; ++g) {
                const double* row = rows[g] + j;
                s0 += row[0];
                s1 += row[1];
                s2 += row[2];
                s3 += row[3];
            }
            out[j] = s0;
            out[j + 1] = s1;
            out[j + 2] = s2;
            out[j + 3] = s3;
        }
        for (; j < width; ++j)
            for (std::size_t g = 0; g < groups; ++g)
                out[j] += rows[g][j];
        return;
    }

    // near the ends of the stream, bit by bit
    for (std::size_t k = 0; k < static_cast<std::size_t>(span_); ++k) {
        if (recent[k] < 0)
            continue;
        const double sign = recent[k] ? 1.0 : -1.0;
        const std::size_t base = k * width;
        for (std::size_t j = 0; j < width && base + j < pulse_.size(); ++j)
            out[j] += sign * pulse_[base + j];
    }
}

void PadPattern::fill(std::int64_t first, std::size_t count, double* out) const
{
    std::vector<double> values(static_cast<std::size_t>(per_ui_));
    std::int64_t i = first;
    const std::int64_t end = first + static_cast<std::int64_t>(count);
    while (i < end) {
        const std::int64_t m = floor_div(i - origin_, per_ui_);
        const std::int64_t slot_first = origin_ + m * per_ui_;
        slot(m, values.data());
        const std::int64_t stop = std::min(end, slot_first + per_ui_);
        for (; i < stop; ++i)
            out[i - first] = values[static_cast<std::size_t>(i - slot_first)];
    }
}

}  // namespace lrx
