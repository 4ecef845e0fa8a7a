// =============================================================================
// cases.hpp    logic bench cases on synthetic front ends
// =============================================================================
#pragma once

#include "params.hpp"

#include <string>

namespace lrx {

// An ideal transmitter's pulse on the parameters' grid: amplitude for one
// UI with linear edges, zero elsewhere.
Pulse trapezoid_pulse(const Params& params, double amplitude_v, double edge_ps);

// Runs every *.case file of the folder in name order, prints one line a case
// and returns the number of cases that missed an expectation. A case with a
// listed_miss line is printed and counted apart while it misses, and fails
// once it passes. A case that cannot run throws.
int run_logic_cases(const std::string& folder);

}  // namespace lrx
