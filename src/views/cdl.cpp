#include "views.hpp"

#include "template/template.hpp"

#include <sstream>

namespace wd {

// Written from the sizing alone, never from the layout, so that LVS compares two
// descriptions made apart.
std::string cdl_view(const CellSizing& s, const std::string& generator_line)
{
    std::ostringstream cdl;
    const std::string ports = "A VGND VNB VPB VPWR Y";
    const std::string out = "Y";
    cdl << "* " << generator_line << "\n"
        << ".SUBCKT " << s.name << " " << ports << "\n"
        << "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O\n";
    const std::string length = nm_to_um(150);
    for (int f = 0; f < s.fingers; ++f) {
        cdl << "XN" << f << " " << out << " A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=" << nm_to_um(s.wn)
            << " l=" << length << "\n";
        cdl << "XP" << f << " " << out << " A VPWR VPB sky130_fd_pr__pfet_01v8 w=" << nm_to_um(s.wp)
            << " l=" << length << "\n";
    }
    cdl << ".ENDS " << s.name << "\n";
    return cdl.str();
}

std::string verilog_view(const CellSizing& s, const std::string& generator_line)
{
    std::ostringstream v;
    v << "// " << generator_line << "\n"
      << "`timescale 1ns / 1ps\n"
      << "`celldefine\n"
      << "module " << s.name << " (\n"
      << "    Y,\n"
      << "    A\n"
      << "`ifdef USE_POWER_PINS\n"
      << "    , VPWR, VGND, VPB, VNB\n"
      << "`endif\n"
      << ");\n"
      << "    output Y;\n"
      << "    input A;\n"
      << "`ifdef USE_POWER_PINS\n"
      << "    inout VPWR;\n"
      << "    inout VGND;\n"
      << "    inout VPB;\n"
      << "    inout VNB;\n"
      << "`endif\n\n"
      << "    not (Y, A);\n"
      << "endmodule\n"
      << "`endcelldefine\n";
    return v.str();
}

}  // namespace wd
