#include "rules.hpp"

#include "errors.hpp"

#include <cctype>
#include <sstream>

namespace wd {

RuleTable RuleTable::load(const std::string& path)
{
    return parse(read_input(path, "rule table"), path);
}

RuleTable RuleTable::parse(const std::string& text, const std::string& path)
{
    RuleTable table;
    table.path_ = path;
    std::istringstream lines(text);
    std::string line;
    long number = 0;
    while (std::getline(lines, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string name, value, extra;
        if (!(fields >> name))
            continue;
        if (!(fields >> value) || (fields >> extra))
            throw InputError(path, number, "expected 'rule value_nm', got '" + line + "'");
        for (char c : value)
            if (!std::isdigit(static_cast<unsigned char>(c)))
                throw InputError(path, number, "value of " + name + " is not a whole number of nm: '" + value + "'");
        if (table.values_.count(name))
            throw InputError(path, number, "rule " + name + " is given twice");
        table.values_[name] = std::stoll(value);
    }
    if (table.values_.empty())
        throw InputError(path, 0, "the rule table holds no rule");
    return table;
}

Coord RuleTable::operator[](const std::string& name) const
{
    auto it = values_.find(name);
    if (it == values_.end())
        throw InputError(path_, 0, "rule " + name + " is missing from the rule table");
    return it->second;
}

}  // namespace wd
