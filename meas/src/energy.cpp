// =============================================================================
// energy.cpp    supply energy from a source current
// =============================================================================
#include "energy.hpp"

#include "text.hpp"

#include <cmath>
#include <cstdio>

namespace lrx {

double supplied_energy(const Trace& current, double vdd, double from, double to)
{
    if (!(vdd > 0.0))
        throw MeasError("energy: vdd must be positive");
    if (!(to > from))
        throw MeasError("energy: the window must end after it starts");
    current.require_span(from, to, "energy");
    if (current.points_within(from, to) < 2)
        throw MeasError("energy: fewer than two of the file's own points lie in the window");

    const double charge = -current.integral(from, to);
    const double magnitude = current.integral_abs(from, to);
    if (charge < -energy_sign_tolerance * magnitude) {
        char text[200];
        std::snprintf(text, sizeof text,
                      "energy: %s absorbs %.4g C over the window (%.3g of its |i| integral); "
                      "a supply source must deliver charge",
                      current.name().c_str(), -charge, -charge / magnitude);
        throw MeasError(text);
    }
    return std::fabs(charge) * vdd;
}

}  // namespace lrx
