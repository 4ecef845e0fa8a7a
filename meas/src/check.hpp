// =============================================================================
// check.hpp    demux words against the bits sent
// =============================================================================
#pragma once

#include "wave.hpp"

#include <cstddef>
#include <vector>

namespace lrx {

struct BitCheckSettings {
    double threshold = 0.0;        // V, for clock and data alike
    std::size_t skip_words = 0;
    std::size_t latency_max = 0;   // bits
};

struct BitCheck {
    std::size_t errors = 0;
    std::size_t bits = 0;          // bits compared
    std::size_t latency = 0;       // received bit r is sent bit r - latency
    std::size_t words = 0;         // words read after the skipped ones
    std::size_t bits_expected = 0;
};

// words sampled at each rising clock crossing, first data trace first
std::vector<int> read_words(const Trace& clock, const std::vector<Trace>& data, double threshold);

BitCheck check_bits(const Trace& clock, const std::vector<Trace>& data, const std::vector<int>& sent,
                    const BitCheckSettings& settings);

}  // namespace lrx
