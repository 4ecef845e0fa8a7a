// =============================================================================
// pattern.hpp    pad waveform of a bit stream
// =============================================================================
#pragma once

#include "params.hpp"

#include <cstdint>
#include <vector>

namespace lrx {

// x(t) = sum_n b_n p(t - lead - n ui), b_n = +-1, on the fe_dt grid. Sample i
// lies at i fe_dt from the stream origin. Bits before the first and, unless
// the stream repeats, after the last send zero differential.
class PadPattern {
public:
    PadPattern(const Pulse& pulse, const Params& params, std::vector<int> bits, bool repeat, double lead_ps);

    void fill(std::int64_t first, std::size_t count, double* out) const;

    const std::vector<int>& bits() const { return bits_; }
    int bit(std::int64_t n) const;  // the bit sent as number n, -1 where none is sent

private:
    static constexpr std::size_t group_bits = 4;
    static constexpr int patterns = 1 << group_bits;
    static constexpr std::int64_t max_groups = 128;  // 512 UI of pulse

    void slot(std::int64_t m, double* out) const;

    std::vector<double> pulse_;
    std::vector<int> bits_;
    bool repeat_;
    std::int64_t per_ui_ = 0;   // samples per unit interval
    std::int64_t origin_ = 0;   // first sample of bit 0's pulse
    std::int64_t span_ = 0;     // bits that overlap one sample
    std::int64_t groups_ = 0;   // groups of bits in the lookup
    std::vector<double> table_; // [group][pattern][sample in the slot]
};

}  // namespace lrx
