// =============================================================================
// parameters.hpp    AMI parameter table and parameter string
// =============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace lrx::ami {

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Kind { integer, real, boolean, text };
enum class Usage { in, out, info };

// One Model_Specific parameter as the .ami file declares it
struct ParameterSpec {
    const char* name;
    Kind kind;
    Usage usage;
    const char* fallback;              // Default, or the Value of a fixed one
    double lowest;                     // Range only
    double highest;
    std::vector<std::string> choices;  // List only, unquoted
};

// generated from lithe_rx.py with the .ami file
const char* model_root();
const std::vector<ParameterSpec>& parameter_specs();

// Values of every Usage In parameter, from the string or its default
class ParameterValues {
public:
    int integer(const std::string& name) const;
    double real(const std::string& name) const;
    bool boolean(const std::string& name) const;
    const std::string& text(const std::string& name) const;

    void set(const std::string& name, const std::string& value) { values_[name] = value; }
    bool has(const std::string& name) const { return values_.count(name) != 0; }

private:
    const std::string& raw(const std::string& name) const;
    std::map<std::string, std::string> values_;
};

// Parses AMI_parameters_in, "(root (name value) ...)". Anything else, a root
// other than the model's, an unknown or repeated name, or a value outside its
// type, range or list raises ParameterError. Strings must be quoted, Booleans
// are True or False and integers are plain digits.
ParameterValues parse_parameters(const char* text);

// Quotes a string value for AMI_parameters_out.
std::string quoted(const std::string& text);

}  // namespace lrx::ami
