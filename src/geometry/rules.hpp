#pragma once

#include "geometry.hpp"

#include <map>
#include <string>

namespace wd {

// Design rules by the kit's rule names, in nm, read from tech/sky130.rules.
// The table is what the builders draw to; the kit's decks remain the sign-off.
class RuleTable {
public:
    static RuleTable load(const std::string& path);
    static RuleTable parse(const std::string& text, const std::string& path);

    Coord operator[](const std::string& name) const;
    const std::string& path() const { return path_; }
    std::size_t size() const { return values_.size(); }

private:
    std::string path_;
    std::map<std::string, Coord> values_;
};

}  // namespace wd
