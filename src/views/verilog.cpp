#include "views.hpp"

#include <cstdio>
#include <sstream>

namespace wd {

namespace {

std::string printed(const char* format, double value)
{
    char text[32];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

}  // namespace

std::optional<SpecifyDelays> specify_delays(const LibertyGroup& library, const std::string& source,
                                            const std::string& cell)
{
    const LibertyGroup* group = library.find("cell", cell);
    if (!group)
        return std::nullopt;
    const std::string prefix = "widedrive__";
    std::string corner = library.name();
    if (corner.compare(0, prefix.size(), prefix) == 0)
        corner.erase(0, prefix.size());

    const LibertyGroup& timing = only_timing_arc(*group, source);
    const LibertyTable rise = read_table(timing.child("cell_rise"), source);
    const LibertyTable fall = read_table(timing.child("cell_fall"), source);
    if (rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2)
        throw LibertyError(source + ": " + cell + ": cell_rise and cell_fall have different grids");

    const std::size_t i = (rise.index_1.size() - 1) / 2, j = (rise.index_2.size() - 1) / 2;
    return SpecifyDelays{corner, rise.index_1[i], rise.index_2[j], rise.values[i][j], fall.values[i][j]};
}

std::string verilog_view(const CellSizing& s, const std::string& generator_line,
                         const std::optional<SpecifyDelays>& delays)
{
    std::ostringstream v;
    const std::string out = s.is_buffer() ? "X" : "Y";
    v << "// " << generator_line << "\n"
      << "`timescale 1ns / 1ps\n"
      << "`celldefine\n"
      << "module " << s.name << " (\n"
      << "    " << out << ",\n"
      << "    A\n"
      << "`ifdef USE_POWER_PINS\n"
      << "    , VPWR, VGND, VPB, VNB\n"
      << "`endif\n"
      << ");\n"
      << "    output " << out << ";\n"
      << "    input A;\n"
      << "`ifdef USE_POWER_PINS\n"
      << "    inout VPWR;\n"
      << "    inout VGND;\n"
      << "    inout VPB;\n"
      << "    inout VNB;\n"
      << "`endif\n\n"
      << "    " << (s.is_buffer() ? "buf" : "not") << " (" << out << ", A);\n";
    if (delays) {
        v << "\n    specify\n"
          << "        // " << delays->corner << " cell_rise and cell_fall at input transition "
          << printed("%.7g", delays->slew) << " ns and load " << printed("%.7g", delays->load) << " pF\n"
          << "        (A => " << out << ") = (" << printed("%.4f", delays->rise) << ", "
          << printed("%.4f", delays->fall) << ");\n"
          << "    endspecify\n";
    }
    v << "endmodule\n"
      << "`endcelldefine\n";
    return v.str();
}

}  // namespace wd
