// =============================================================================
// check.cpp    demux words against the bits sent
// =============================================================================
#include "check.hpp"

#include "text.hpp"

#include <algorithm>
#include <cstdio>

namespace lrx {

std::vector<int> read_words(const Trace& clock, const std::vector<Trace>& data, double threshold)
{
    if (data.empty())
        throw MeasError("check: no data columns");
    const auto edges = clock.rising_crossings(threshold);
    if (edges.size() < 4)
        throw MeasError("check: clock " + clock.name() + " has " + std::to_string(edges.size()) +
                        " rising edges through the threshold, fewer than 4");

    std::vector<int> stream;
    stream.reserve(edges.size() * data.size());
    for (double t : edges)
        for (const auto& column : data)
            stream.push_back(column.at(t) > threshold ? 1 : 0);
    return stream;
}

// Received bit r (counting the skipped words) is compared with sent bit
// r - latency. At most latency bits are still in flight at the end of a run
// that stops with the last bit sent, so bits_expected allows for them, the
// skipped words and one partial word.
BitCheck check_bits(const Trace& clock, const std::vector<Trace>& data, const std::vector<int>& sent,
                    const BitCheckSettings& settings)
{
    const std::size_t width = data.size();
    const auto received = read_words(clock, data, settings.threshold);
    const std::size_t total_words = received.size() / width;
    if (settings.skip_words >= total_words)
        throw MeasError("check: skipping " + std::to_string(settings.skip_words) + " of " +
                        std::to_string(total_words) + " words leaves none");
    const std::size_t first = settings.skip_words * width;

    auto expected_for = [&](std::size_t latency) -> long {
        return static_cast<long>(sent.size()) - static_cast<long>(latency) - static_cast<long>(first) -
               static_cast<long>(width);
    };

    // Offsets whose overlap could not reach the expected count are never
    // candidates, because a short overlap would win on fewer errors alone.
    BitCheck best;
    bool found = false;
    std::size_t zero_error_offsets = 0;
    for (std::size_t latency = 0; latency <= settings.latency_max; ++latency) {
        const long expected = expected_for(latency);
        if (expected <= 0)
            break;
        const std::size_t begin = std::max(first, latency);
        const std::size_t end = std::min(received.size(), sent.size() + latency);
        const std::size_t compared = end > begin ? end - begin : 0;
        if (static_cast<long>(compared) < expected)
            continue;
        std::size_t errors = 0;
        for (std::size_t r = begin; r < end; ++r)
            errors += received[r] != sent[r - latency];
        zero_error_offsets += errors == 0;
        if (!found || errors < best.errors) {
            best.errors = errors;
            best.bits = compared;
            best.latency = latency;
            best.bits_expected = static_cast<std::size_t>(expected);
            found = true;
        }
    }
    if (!found) {
        const auto latency = std::min(settings.latency_max, sent.size());
        throw MeasError("check: " + std::to_string(received.size() - first) + " bits received after the skip, " +
                        "short of the " + std::to_string(std::max(0L, expected_for(latency))) +
                        " expected even at the largest latency (truncated run?)");
    }
    if (zero_error_offsets > 1)
        std::fprintf(stderr, "check: %zu offsets match without error (the pattern repeats); the smallest is kept\n",
                     zero_error_offsets);
    best.words = total_words - settings.skip_words;
    return best;
}

}  // namespace lrx
