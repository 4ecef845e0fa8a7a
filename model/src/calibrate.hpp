// =============================================================================
// calibrate.hpp    slicer trim search of the logic alone
// =============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <string>

namespace lrx {

struct CalibrationSetup {
    std::array<double, 64> trim_mv{};  // codes -32 .. 31
    std::array<double, 4> cal_mv{};    // de do ee eo, input at trim 0 with cal set
    double noise_mv = 0.0;
    std::uint64_t seed = 1;
};

struct Calibration {
    std::array<int, 4> trim{};
    std::array<bool, 4> failed{};
    bool cal_fail = false;
    long cal_word_clocks = 0;
};

// the trim_mv line of a parameter file or of a file holding only that line
std::array<double, 64> read_trim_table(const std::string& path);

// lrx_top from reset through calibration, each slicer deciding
// sign(cal_mv - trim(code) + noise); throws when calibration never ends
Calibration calibrate(const CalibrationSetup& setup);

}  // namespace lrx
