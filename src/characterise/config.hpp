#pragma once

#include <string>
#include <vector>

namespace wd {

struct Corner {
    std::string name;
    std::string process;  // tt ss ff sf fs
    double vdd = 0;
    double temp = 0;
    std::string res = "nom";  // nom low high
    std::string cap = "nom";
    std::string lib;          // the Liberty file that signoff reads for this corner
};

struct SignoffLibrary {
    std::vector<std::string> cells;
    std::vector<Corner> corners;
};

// The cells and corners of a signoff configuration and the files it includes.
// Corners of the same name merge; each must end with a process, a supply, a
// temperature and exactly one Liberty file.
SignoffLibrary read_signoff_library(const std::string& path);

// The model lines of the kit's combined library for one corner
std::string model_header(const Corner& corner, const std::string& pdk_root);

}  // namespace wd
