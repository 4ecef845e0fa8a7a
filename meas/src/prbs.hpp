// =============================================================================
// prbs.hpp    PRBS7 generator and transmitter PWL sources
// =============================================================================
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace lrx {

// x^7 + x^6 + 1. The state holds the last seven bits, newest in bit 0, and
// each new bit b[n] = b[n-6] xor b[n-7] is also the output.
class Prbs7 {
public:
    explicit Prbs7(int seed);
    int next();

private:
    unsigned state_;
};

std::vector<int> prbs7_bits(int seed, std::size_t count);

struct TxPattern {
    double ui = 0.0;
    double edge = 0.0;
    double lead = 0.0;
    double amplitude = 0.0;
    double common_mode = 0.0;
    std::string node_p;
    std::string node_n;
};

// corner points of one side of the transmitter, sign +1 for p and -1 for n
std::vector<std::pair<double, double>> tx_points(const std::vector<int>& bits, const TxPattern& pattern, int sign);

// pwl: independent PWL voltage sources Vtx_p and Vtx_n. expression: the same
// points in behavioural sources Btx_p and Btx_n, which set no breakpoints.
enum class TxSource { pwl, expression };

void write_tx_sources(std::ostream& out, const std::vector<int>& bits, const TxPattern& pattern,
                      TxSource form = TxSource::pwl);

}  // namespace lrx
