#include "measure.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

namespace wd {

std::map<std::string, double> parse_measurements(const std::string& output, const std::vector<std::string>& names)
{
    const std::set<std::string> expected(names.begin(), names.end());
    std::map<std::string, double> values;
    std::istringstream in(output);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const std::size_t end = line.find_first_of(" \t=");
        const std::string first = line.substr(0, end);
        if (!expected.count(first))
            continue;

        const std::string head = first + " =";
        if (line.compare(0, head.size(), head) != 0)
            throw MeasureError(first, "garbled line '" + line + "'");
        std::string value = line.substr(head.size());
        if (!value.empty() && value.front() == ' ')
            value.erase(0, 1);
        if (value.empty() || value == "failed")
            throw MeasureError(first, "the measurement failed");

        char* stop = nullptr;
        errno = 0;
        const double number = std::strtod(value.c_str(), &stop);
        if (value.front() == ' ' || *stop != '\0' || errno == ERANGE || !std::isfinite(number))
            throw MeasureError(first, "garbled line '" + line + "'");
        if (!values.emplace(first, number).second)
            throw MeasureError(first, "printed twice");
    }
    for (const auto& name : names)
        if (!values.count(name))
            throw MeasureError(name, "missing from the output");
    return values;
}

std::string first_error_line(const std::string& output)
{
    std::istringstream in(output);
    std::string line;
    while (std::getline(in, line)) {
        const std::size_t start = line.find_first_not_of(' ');
        if (start != std::string::npos && (line.compare(start, 6, "Error:") == 0 || line.compare(start, 6, "ERROR:") == 0))
            return line;
    }
    return "";
}

}  // namespace wd
