// =============================================================================
// options.hpp    command-line options of the form --name value
// =============================================================================
#pragma once

#include "text.hpp"

#include <map>
#include <set>
#include <string>

namespace lrx {

// The options after the command word, each given once, every required one
// present and none unknown.
class CommandOptions {
public:
    CommandOptions(int argc, char** argv, const std::set<std::string>& required,
                   const std::set<std::string>& optional)
    {
        for (int i = 2; i < argc; i += 2) {
            const std::string key = argv[i];
            if (key.rfind("--", 0) != 0)
                throw MeasError("expected an option, got '" + key + "'");
            const std::string name = key.substr(2);
            if (!required.count(name) && !optional.count(name))
                throw MeasError("unknown option " + key);
            if (i + 1 >= argc)
                throw MeasError("option " + key + " has no value");
            if (values_.count(name))
                throw MeasError("option " + key + " is given twice");
            values_[name] = argv[i + 1];
        }
        for (const auto& name : required)
            if (!values_.count(name))
                throw MeasError("missing option --" + name);
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }
    std::string text(const std::string& name) const { return has(name) ? values_.at(name) : std::string(); }

private:
    std::map<std::string, std::string> values_;
};

}  // namespace lrx
