// =============================================================================
// energy.hpp    supply energy from a source current
// =============================================================================
#pragma once

#include "wave.hpp"

namespace lrx {

// A source that delivers power carries a negative ngspice current. A supply
// that absorbs more than this fraction of its integrated |i| is an error.
constexpr double energy_sign_tolerance = 0.01;

// J delivered by the source between from and to at a constant vdd
double supplied_energy(const Trace& current, double vdd, double from, double to);

}  // namespace lrx
