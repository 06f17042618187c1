#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace wd {

// A measurement that ngspice did not print as `name = number`
class MeasureError : public std::runtime_error {
public:
    MeasureError(const std::string& name, const std::string& reason)
        : std::runtime_error(name + ": " + reason), name_(name), reason_(reason)
    {
    }
    const std::string& name() const { return name_; }
    const std::string& reason() const { return reason_; }

private:
    std::string name_;
    std::string reason_;
};

// The value of every expected name in an ngspice output. A line whose first word is an
// expected name must read exactly `name = number`; other lines are ngspice's own. A
// name that is missing, printed twice, failed (ngspice prints nothing or "failed" in
// place of the value) or garbled throws a MeasureError naming it.
std::map<std::string, double> parse_measurements(const std::string& output, const std::vector<std::string>& names);

// The first line that ngspice marks as an error, or an empty string
std::string first_error_line(const std::string& output);

}  // namespace wd
