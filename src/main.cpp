#include "build.hpp"

#include <iostream>
#include <string>

namespace {

int usage()
{
    std::cerr << "usage: widedrive build [--sizing FILE] [--rules FILE] [--root DIR] [--views DIR] [CELL ...]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || std::string(argv[1]) != "build")
        return usage();

    wd::BuildOptions options;
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw std::invalid_argument(arg + " needs a value");
            return argv[++i];
        };
        try {
            if (arg == "--sizing")
                options.sizing = value();
            else if (arg == "--rules")
                options.rules = value();
            else if (arg == "--root")
                options.root = value();
            else if (arg == "--views")
                options.views = value();
            else if (!arg.empty() && arg[0] == '-')
                return usage();
            else
                options.cells.push_back(arg);
        } catch (const std::invalid_argument& e) {
            std::cerr << "widedrive: " << e.what() << "\n";
            return usage();
        }
    }

    try {
        for (const auto& path : wd::build_library(options))
            std::cout << "wrote " << path << "\n";
    } catch (const std::exception& e) {
        std::cerr << "widedrive: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
