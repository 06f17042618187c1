#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace wd {

// One Liberty group: `kind (args) { ... }`. Simple attributes keep their last value,
// complex ones every occurrence in order.
struct LibertyGroup {
    std::string kind;
    std::vector<std::string> args;
    long line = 0;
    std::map<std::string, std::string> simple;
    std::map<std::string, std::vector<std::vector<std::string>>> complex;
    std::vector<LibertyGroup> groups;

    std::string name() const { return args.empty() ? std::string() : args.front(); }
    std::vector<const LibertyGroup*> children(const std::string& kind) const;
    const LibertyGroup* find(const std::string& kind, const std::string& name) const;
    // Exactly one child of that kind (and name, if given), or a LibertyError
    const LibertyGroup& child(const std::string& kind, const std::string& name = "") const;
    double number(const std::string& key) const;
};

struct LibertyTable {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;  // index_1 by index_2
};

class LibertyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The library group of a Liberty text; `source` names it in errors
LibertyGroup parse_liberty(const std::string& text, const std::string& source);
LibertyGroup read_liberty(const std::string& path);

// The timing group of a cell that has exactly one arc, such as an inverter or a buffer
const LibertyGroup& only_timing_arc(const LibertyGroup& cell, const std::string& source);

// A two-index table (index_1, index_2, values)
LibertyTable read_table(const LibertyGroup& group, const std::string& source);

// Two indexes of one grid. The kit prints the same grid with different rounding from
// table to table, so points whose ratio is within 1e-5 of one count as equal.
bool same_index(const std::vector<double>& first, const std::vector<double>& second);

// The numbers of one quoted list such as "0.01, 0.02"
std::vector<double> liberty_numbers(const std::string& list, const std::string& what);

}  // namespace wd
