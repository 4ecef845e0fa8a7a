// =============================================================================
// parameters.cpp    AMI parameter table and parameter string
// =============================================================================
#include "parameters.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <memory>

namespace lrx::ami {

namespace {

// -----------------------------------------------------------------------------
// S-expression
// -----------------------------------------------------------------------------
struct Node {
    bool list = false;
    bool quoted = false;
    std::string atom;
    std::vector<Node> items;
    std::size_t at = 0;  // character offset, for messages
};

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    Node document()
    {
        skip_blanks();
        if (done())
            throw ParameterError("the parameter string is empty");
        Node root = node();
        skip_blanks();
        if (!done())
            fail("text after the closing parenthesis of the root");
        if (!root.list)
            fail("the parameter string does not start with '('", root.at);
        return root;
    }

private:
    bool done() const { return at_ >= text_.size(); }

    [[noreturn]] void fail(const std::string& message, std::size_t where = std::string::npos) const
    {
        throw ParameterError(message + " (at character " + std::to_string(where == std::string::npos ? at_ : where) +
                             ")");
    }

    void skip_blanks()
    {
        while (!done() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    Node node()
    {
        skip_blanks();
        if (done())
            fail("the string ends inside a parenthesis");
        Node result;
        result.at = at_;
        const char c = text_[at_];
        if (c == ')')
            fail("unexpected ')'");
        if (c == '(') {
            result.list = true;
            ++at_;
            for (;;) {
                skip_blanks();
                if (done())
                    fail("a '(' is never closed", result.at);
                if (text_[at_] == ')') {
                    ++at_;
                    return result;
                }
                result.items.push_back(node());
            }
        }
        if (c == '"') {
            const auto close = text_.find('"', at_ + 1);
            if (close == std::string::npos)
                fail("a string is never closed");
            result.quoted = true;
            result.atom = text_.substr(at_ + 1, close - at_ - 1);
            at_ = close + 1;
            return result;
        }
        while (!done() && !std::isspace(static_cast<unsigned char>(text_[at_])) && text_[at_] != '(' &&
               text_[at_] != ')' && text_[at_] != '"')
            result.atom += text_[at_++];
        return result;
    }

    const std::string& text_;
    std::size_t at_ = 0;
};

// -----------------------------------------------------------------------------
// Values
// -----------------------------------------------------------------------------
// An integer is written in digits, with a sign at most, so 1e0 and 1.0 are
// refused although they name a whole number.
bool is_integer(const std::string& token)
{
    const std::size_t first = !token.empty() && (token[0] == '+' || token[0] == '-') ? 1 : 0;
    if (token.size() == first)
        return false;
    return std::all_of(token.begin() + static_cast<std::ptrdiff_t>(first), token.end(),
                       [](unsigned char c) { return std::isdigit(c) != 0; });
}

bool parse_real(const std::string& token, double& value)
{
    if (token.empty())
        return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return errno == 0 && end == token.c_str() + token.size() && std::isfinite(value);
}

std::string unquote(const std::string& text)
{
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        return text.substr(1, text.size() - 2);
    return text;
}

// The value as stored: integers and reals in their own spelling, Booleans as
// 1 or 0, strings without quotes.
std::string checked_value(const ParameterSpec& spec, const Node& value)
{
    const std::string name = spec.name;
    if (value.list)
        throw ParameterError("parameter " + name + " takes one value, not a list");

    std::string result = value.atom;
    switch (spec.kind) {
    case Kind::integer:
    case Kind::real: {
        double number = 0.0;
        if (value.quoted || !parse_real(value.atom, number))
            throw ParameterError("parameter " + name + " value '" + value.atom + "' is not a number");
        if (spec.kind == Kind::integer && !is_integer(value.atom))
            throw ParameterError("parameter " + name + " value '" + value.atom + "' is not an integer");
        if (spec.highest > spec.lowest && (number < spec.lowest || number > spec.highest))
            throw ParameterError("parameter " + name + " value " + value.atom + " lies outside " +
                                 std::to_string(spec.lowest) + " to " + std::to_string(spec.highest));
        break;
    }
    case Kind::boolean:
        if (value.quoted || (value.atom != "True" && value.atom != "False"))
            throw ParameterError("parameter " + name + " value '" + value.atom + "' is not True or False");
        result = value.atom == "True" ? "1" : "0";
        break;
    case Kind::text:
        if (!value.quoted)
            throw ParameterError("parameter " + name + " value " + value.atom + " is not a quoted string");
        break;
    }

    if (spec.kind != Kind::boolean && !spec.choices.empty() && std::find(spec.choices.begin(), spec.choices.end(), result) == spec.choices.end()) {
        std::string allowed;
        for (const auto& choice : spec.choices)
            allowed += (allowed.empty() ? "" : ", ") + choice;
        throw ParameterError("parameter " + name + " value '" + value.atom + "' is not one of " + allowed);
    }
    return result;
}

const ParameterSpec* find_spec(const std::string& name)
{
    for (const auto& spec : parameter_specs())
        if (name == spec.name)
            return &spec;
    return nullptr;
}

}  // namespace

// -----------------------------------------------------------------------------
// ParameterValues
// -----------------------------------------------------------------------------
const std::string& ParameterValues::raw(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw ParameterError("parameter " + name + " has no value");
    return found->second;
}

int ParameterValues::integer(const std::string& name) const
{
    return static_cast<int>(std::lround(std::strtod(raw(name).c_str(), nullptr)));
}

double ParameterValues::real(const std::string& name) const
{
    return std::strtod(raw(name).c_str(), nullptr);
}

bool ParameterValues::boolean(const std::string& name) const
{
    return raw(name) == "1";
}

const std::string& ParameterValues::text(const std::string& name) const
{
    return raw(name);
}

// -----------------------------------------------------------------------------
// Parsing
// -----------------------------------------------------------------------------
ParameterValues parse_parameters(const char* text)
{
    if (!text)
        throw ParameterError("no parameter string was given");
    const std::string source(text);
    const Node root = Reader(source).document();
    if (root.items.empty() || root.items.front().list || root.items.front().atom.empty())
        throw ParameterError("the parameter string does not begin with a root name");
    const Node& name = root.items.front();
    if (name.quoted || name.atom != model_root())
        throw ParameterError("the root name " + name.atom + " is not " + model_root() + " (at character " +
                             std::to_string(name.at) + ")");

    ParameterValues values;
    for (std::size_t i = 1; i < root.items.size(); ++i) {
        const Node& item = root.items[i];
        const std::string where = " (at character " + std::to_string(item.at) + ")";
        if (!item.list || item.items.empty() || item.items.front().list)
            throw ParameterError("expected '(name value)'" + where);
        const std::string name = item.items.front().atom;
        const ParameterSpec* spec = find_spec(name);
        if (!spec || spec->usage != Usage::in)
            throw ParameterError("unknown parameter '" + name + "'" + where);
        if (item.items.size() != 2)
            throw ParameterError("parameter " + name + " takes exactly one value" + where);
        if (values.has(name))
            throw ParameterError("parameter " + name + " is given twice" + where);
        values.set(name, checked_value(*spec, item.items[1]));
    }

    // Defaults pass the same checks, so a table out of step with itself shows.
    for (const auto& spec : parameter_specs()) {
        if (spec.usage != Usage::in || values.has(spec.name))
            continue;
        Node fallback;
        fallback.atom = unquote(spec.fallback);
        fallback.quoted = spec.kind == Kind::text;
        values.set(spec.name, checked_value(spec, fallback));
    }
    return values;
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

}  // namespace lrx::ami
