// =============================================================================
// text.cpp    number parsing and small input files
// =============================================================================
#include "text.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace lrx {

std::vector<std::string> split_blanks(const std::string& line)
{
    std::vector<std::string> tokens;
    std::istringstream stream(line);
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::vector<std::string> split_commas(const std::string& text)
{
    std::vector<std::string> items;
    std::string item;
    for (char c : text) {
        if (c == ',') {
            items.push_back(item);
            item.clear();
        } else {
            item += c;
        }
    }
    items.push_back(item);
    return items;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// The whole token must be a finite number, so "1.5e-9x", "nan" and "inf" fail.
bool parse_number(const std::string& token, double& value)
{
    if (token.empty())
        return false;
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    if (end != begin + token.size() || errno == ERANGE)
        return false;
    return std::isfinite(value);
}

double to_number(const std::string& token, const std::string& what)
{
    double value = 0.0;
    if (!parse_number(token, value))
        throw MeasError(what + ": '" + token + "' is not a finite number");
    return value;
}

long to_integer(const std::string& token, const std::string& what)
{
    const double value = to_number(token, what);
    if (value != std::floor(value) || std::fabs(value) > 1e15)
        throw MeasError(what + ": '" + token + "' is not an integer");
    return static_cast<long>(value);
}

void for_each_record(const std::string& path, const std::string& what,
                     const std::function<void(const Record&)>& visit)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError("cannot read " + what + " " + path);

    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto tokens = split_blanks(line);
        if (!tokens.empty())
            visit({std::move(tokens), line, path + ":" + std::to_string(number)});
    }
}

std::vector<int> read_bits(const std::string& path)
{
    std::vector<int> bits;
    for_each_record(path, "bit file", [&](const Record& record) {
        if (record.tokens.size() != 1 || (record.tokens[0] != "0" && record.tokens[0] != "1"))
            throw MeasError(record.where + ": expected a single 0 or 1, got '" + record.line + "'");
        bits.push_back(record.tokens[0] == "1" ? 1 : 0);
    });
    if (bits.empty())
        throw MeasError("bit file " + path + " holds no bits");
    return bits;
}

}  // namespace lrx
