#include "build.hpp"
#include "characterise/characterise.hpp"

#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>
#include <thread>

namespace {

int usage()
{
    std::cerr << "usage: widedrive build [--sizing FILE] [--rules FILE] [--root DIR] [--views DIR] [--liberty FILE] "
                 "[CELL ...]\n"
                 "       widedrive characterise [--config FILE] [--netlists DIR] [--lef DIR] [--work DIR] [--out DIR] "
                 "[--jobs N] [--finer N]\n";
    return 2;
}

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The value after a flag
struct Arguments {
    int argc;
    char** argv;
    int i;

    std::string value(const std::string& flag)
    {
        if (i + 1 >= argc)
            throw UsageError(flag + " needs a value");
        return argv[++i];
    }
};

int build(int argc, char** argv)
{
    wd::BuildOptions options;
    for (Arguments a{argc, argv, 2}; a.i < argc; ++a.i) {
        const std::string arg = argv[a.i];
        if (arg == "--sizing")
            options.sizing = a.value(arg);
        else if (arg == "--rules")
            options.rules = a.value(arg);
        else if (arg == "--root")
            options.root = a.value(arg);
        else if (arg == "--views")
            options.views = a.value(arg);
        else if (arg == "--liberty")
            options.liberty = a.value(arg);
        else if (!arg.empty() && arg[0] == '-')
            return usage();
        else
            options.cells.push_back(arg);
    }
    for (const auto& path : wd::build_library(options))
        std::cout << "wrote " << path << "\n";
    return 0;
}

int characterise(int argc, char** argv)
{
    wd::CharacteriseOptions options;
    const char* pdk_root = std::getenv("PDK_ROOT");
    options.pdk_root = pdk_root ? pdk_root : "";
    options.jobs = static_cast<int>(std::thread::hardware_concurrency());
    for (Arguments a{argc, argv, 2}; a.i < argc; ++a.i) {
        const std::string arg = argv[a.i];
        if (arg == "--config")
            options.config = a.value(arg);
        else if (arg == "--netlists")
            options.netlists = a.value(arg);
        else if (arg == "--lef")
            options.lef = a.value(arg);
        else if (arg == "--work")
            options.work = a.value(arg);
        else if (arg == "--out")
            options.out = a.value(arg);
        else if (arg == "--finer") {
            const std::string finer = a.value(arg);
            if (finer.empty() || finer.find_first_not_of("0123456789") != std::string::npos || std::stoi(finer) < 1)
                throw UsageError("--finer needs a whole number of at least 1");
            options.finer = std::stoi(finer);
        } else if (arg == "--jobs") {
            const std::string jobs = a.value(arg);
            if (jobs.empty() || jobs.find_first_not_of("0123456789") != std::string::npos || std::stoi(jobs) < 1)
                throw UsageError("--jobs needs a whole number of at least 1");
            options.jobs = std::stoi(jobs);
        }
        else
            return usage();
    }
    for (const auto& path : wd::characterise(options))
        std::cout << "wrote " << path << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    const std::string command = argv[1];
    try {
        if (command == "build")
            return build(argc, argv);
        if (command == "characterise")
            return characterise(argc, argv);
    } catch (const UsageError& e) {
        std::cerr << "widedrive: " << e.what() << "\n";
        return usage();
    } catch (const std::exception& e) {
        std::cerr << "widedrive: " << e.what() << "\n";
        return 1;
    }
    return usage();
}
