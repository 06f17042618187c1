#pragma once

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace wd {

// A fault in one of the input files. The message starts with "file:line:" where the
// line is known, so that an editor can jump to it.
class InputError : public std::runtime_error {
public:
    InputError(const std::string& file, long line, const std::string& message)
        : std::runtime_error(format(file, line, message)), file_(file), line_(line)
    {
    }

    const std::string& file() const { return file_; }
    long line() const { return line_; }

private:
    static std::string format(const std::string& file, long line, const std::string& message)
    {
        if (line > 0)
            return file + ":" + std::to_string(line) + ": " + message;
        return file + ": " + message;
    }

    std::string file_;
    long line_;
};

// The whole of an input file, or an InputError naming it
inline std::string read_input(const std::string& path, const std::string& what)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path, 0, "cannot open the " + what);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace wd
