#include "views.hpp"

#include "template/template.hpp"

#include <sstream>

namespace wd {

namespace {

void stage_devices(std::ostream& cdl, const std::string& prefix, const StageSizing& stage, const std::string& in,
                   const std::string& out)
{
    const std::string length = nm_to_um(150);
    for (int f = 0; f < stage.fingers; ++f) {
        if (f < stage.nfets)
            cdl << "XN" << prefix << f << " " << out << " " << in << " VGND VNB sky130_fd_pr__nfet_01v8_lvt w="
                << nm_to_um(stage.wn) << " l=" << length << "\n";
        cdl << "XP" << prefix << f << " " << out << " " << in << " VPWR VPB sky130_fd_pr__pfet_01v8 w="
            << nm_to_um(stage.wp) << " l=" << length << "\n";
    }
}

}  // namespace

// Written from the sizing alone, never from the layout, so that LVS compares two
// descriptions made apart.
std::string cdl_view(const CellSizing& s, const std::string& generator_line)
{
    std::ostringstream cdl;
    const std::string out = s.is_buffer() ? "X" : "Y";
    cdl << "* " << generator_line << "\n"
        << ".SUBCKT " << s.name << " A VGND VNB VPB VPWR " << out << "\n"
        << "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I " << out << ":O\n";
    if (s.has_first) {
        stage_devices(cdl, "A", s.first, "A", "mid");
        stage_devices(cdl, "", s.output(), "mid", out);
    } else {
        stage_devices(cdl, "", s.output(), "A", out);
    }
    cdl << ".ENDS " << s.name << "\n";
    return cdl.str();
}

}  // namespace wd
