// =============================================================================
// text.hpp    number parsing and small input files
// =============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace lrx {

// Every measurement failure is reported through this type.
class MeasError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::vector<std::string> split_blanks(const std::string& line);
std::vector<std::string> split_commas(const std::string& text);
std::string lower(std::string text);

bool parse_number(const std::string& token, double& value);
double to_number(const std::string& token, const std::string& what);
long to_integer(const std::string& token, const std::string& what);

// one 0 or 1 per line
std::vector<int> read_bits(const std::string& path);

}  // namespace lrx
