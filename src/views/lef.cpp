#include "views.hpp"

#include "template/template.hpp"

#include <map>
#include <set>
#include <sstream>

namespace wd {

namespace {

void rect_line(std::ostringstream& lef, const Rect& r, const char* indent)
{
    lef << indent << "RECT " << nm_to_um(r.x0) << " " << nm_to_um(r.y0) << " " << nm_to_um(r.x1) << " "
        << nm_to_um(r.y1) << " ;\n";
}

const char* lef_layer(const Layer& l)
{
    if (l == layer::li1)
        return "li1";
    if (l == layer::met1)
        return "met1";
    return nullptr;
}

void header(std::ostringstream& lef, const std::string& generator_line)
{
    lef << "# " << generator_line << "\n"
        << "VERSION 5.7 ;\n"
        << "BUSBITCHARS \"[]\" ;\n"
        << "DIVIDERCHAR \"/\" ;\n\n";
}

}  // namespace

std::string site_lef_view(const std::string& generator_line)
{
    std::ostringstream lef;
    header(lef, generator_line);
    lef << "SITE " << frame::site_name << "\n"
        << "  CLASS CORE ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SIZE " << nm_to_um(frame::site_width) << " BY " << nm_to_um(frame::height) << " ;\n"
        << "END " << frame::site_name << "\n\n"
        << "END LIBRARY\n";
    return lef.str();
}

std::string lef_view(const BuiltCell& built, const std::string& generator_line)
{
    const std::string& name = built.sizing.name;
    const Coord w = built.width;
    std::ostringstream lef;
    header(lef, generator_line);
    lef << "MACRO " << name << "\n"
        << "  CLASS CORE ;\n"
        << "  FOREIGN " << name << " ;\n"
        << "  ORIGIN 0.000 0.000 ;\n"
        << "  SIZE " << nm_to_um(w) << " BY " << nm_to_um(frame::height) << " ;\n"
        << "  SYMMETRY X Y ;\n"
        << "  SITE " << frame::site_name << " ;\n";

    // Signal pins take every li1 and met1 shape of their net, except the input's upper
    // gate bus, which reaches the input only through the poly fingers. An input's met1 is
    // its pad on the lower bus.
    std::map<std::string, std::map<std::string, std::vector<Rect>>> pin_shapes;
    std::map<std::string, std::vector<Rect>> obstructions;
    std::set<std::string> signals, inputs, inputs_seen;
    for (const auto& pin : built.pins) {
        if (pin.use == "SIGNAL")
            signals.insert(pin.name);
        if (pin.direction == "INPUT")
            inputs.insert(pin.name);
    }
    for (const auto& ns : built.wiring) {
        const char* l = lef_layer(ns.shape.layer);
        if (!l)
            continue;
        bool signal = signals.count(ns.net) > 0;
        if (inputs.count(ns.net) && !(ns.shape.layer == layer::met1))
            signal = inputs_seen.insert(ns.net).second;
        if (signal)
            pin_shapes[ns.net][l].push_back(ns.shape.rect);
        else
            obstructions[l].push_back(ns.shape.rect);
    }

    const Rect vgnd_low{0, -frame::vgnd_met1_half, w, frame::vgnd_met1_half};
    for (const auto& pin : built.pins) {
        lef << "  PIN " << pin.name << "\n"
            << "    DIRECTION " << pin.direction << " ;\n"
            << "    USE " << pin.use << " ;\n";
        if (pin.name == "VGND" || pin.name == "VPWR")
            lef << "    SHAPE ABUTMENT ;\n";
        lef << "    PORT\n";
        if (pin.name == "VGND") {
            lef << "      LAYER met1 ;\n";
            rect_line(lef, vgnd_low, "        ");
            rect_line(lef, frame::mirror(vgnd_low), "        ");
        } else if (pin.name == "VPWR") {
            lef << "      LAYER met1 ;\n";
            rect_line(lef, {0, frame::vpwr_met1_lo, w, frame::vpwr_met1_hi}, "        ");
        } else if (pin.name == "VPB") {
            lef << "      LAYER nwell ;\n";
            rect_line(lef, {-frame::nwell_overhang, frame::nwell_lo, w + frame::nwell_overhang, frame::nwell_hi},
                      "        ");
        } else if (pin.name == "VNB") {
            lef << "      LAYER pwell ;\n";
            rect_line(lef, {frame::track_x0 - 85, -85, frame::track_x0 + 85, 85}, "        ");
        } else {
            for (const auto& [l, rects] : pin_shapes[pin.name]) {
                lef << "      LAYER " << l << " ;\n";
                for (const auto& r : rects)
                    rect_line(lef, r, "        ");
            }
        }
        lef << "    END\n"
            << "  END " << pin.name << "\n";
    }

    lef << "  OBS\n";
    for (const auto& [l, rects] : obstructions) {
        lef << "    LAYER " << l << " ;\n";
        for (const auto& r : rects)
            rect_line(lef, r, "      ");
    }
    lef << "  END\n"
        << "END " << name << "\n\n"
        << "END LIBRARY\n";
    return lef.str();
}

}  // namespace wd
