#include "template.hpp"

#include <cmath>

namespace wd::frame {

Coord nearest_track_x(Coord x)
{
    double k = std::round(static_cast<double>(x - track_x0) / track_x_pitch);
    return track_x0 + static_cast<Coord>(k) * track_x_pitch;
}

Coord nearest_track_y(Coord y)
{
    double k = std::round(static_cast<double>(y - track_y0) / track_y_pitch);
    return track_y0 + static_cast<Coord>(k) * track_y_pitch;
}

void draw(Cell& cell, int sites)
{
    const Coord w = width_nm(sites);

    // rails
    Rect vgnd_met1{0, -vgnd_met1_half, w, vgnd_met1_half};
    Rect vgnd_li1{0, -vgnd_li1_half, w, vgnd_li1_half};
    cell.add(layer::met1, vgnd_met1);
    cell.add(layer::met1, mirror(vgnd_met1));
    cell.add(layer::li1, vgnd_li1);
    cell.add(layer::li1, mirror(vgnd_li1));
    cell.add(layer::met1, {0, vpwr_met1_lo, w, vpwr_met1_hi});

    // wells and implants
    cell.add(layer::nwell, {-nwell_overhang, nwell_lo, w + nwell_overhang, nwell_hi});
    Rect nsdm{0, nsdm_lo, w, nsdm_hi};
    cell.add(layer::nsdm, nsdm);
    cell.add(layer::nsdm, mirror(nsdm));
    cell.add(layer::psdm, {0, psdm_lo, w, psdm_hi});
    Rect lvtn{0, lvtn_lo, w, lvtn_hi};
    cell.add(layer::lvtn, lvtn);
    cell.add(layer::lvtn, mirror(lvtn));

    // markers
    cell.add(layer::areaid_standardc, {0, 0, w, height});
    cell.add(layer::pr_boundary, {0, 0, w, height});

    // rail pins and body labels, in the kit's manner
    cell.add(layer::met1_pin, vgnd_met1);
    cell.add(layer::met1_pin, mirror(vgnd_met1));
    cell.add(layer::met1_pin, {0, vpwr_met1_lo, w, vpwr_met1_hi});
    // Rail texts sit at the centre of their pins, where Magic puts the text of a port
    // label, so that the .mag view writes them as they are here.
    cell.add_label(layer::met1_label, "VGND", {w / 2, 0});
    cell.add_label(layer::met1_label, "VGND", {w / 2, height});
    cell.add_label(layer::met1_label, "VPWR", {w / 2, row_height});

    const Coord half = 85;
    cell.add(layer::nwell_pin, {track_x0 - half, row_height - half, track_x0 + half, row_height + half});
    cell.add_label(layer::nwell_label, "VPB", {track_x0, row_height});
    cell.add(layer::pwell_pin, {track_x0 - half, -half, track_x0 + half, half});
    cell.add_label(layer::pwell_label, "VNB", {track_x0, 0});
}

}  // namespace wd::frame
