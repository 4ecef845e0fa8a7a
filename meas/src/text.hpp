// =============================================================================
// text.hpp    number parsing and small input files
// =============================================================================
#pragma once

#include <functional>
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

// One line of a small input file: its blank-separated fields, the line
// itself and 'path:number' for messages.
struct Record {
    std::vector<std::string> tokens;
    std::string line;
    std::string where;
};

// Calls visit for every line that is not blank; 'what' names the file in
// the message when it cannot be read.
void for_each_record(const std::string& path, const std::string& what,
                     const std::function<void(const Record&)>& visit);

// one 0 or 1 per line
std::vector<int> read_bits(const std::string& path);

}  // namespace lrx
