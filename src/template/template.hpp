#pragma once

#include "geometry/geometry.hpp"
#include "geometry/rules.hpp"

namespace wd::frame {

// Double-height hd template, in nm. The lower row is hd row 0 (R0), the upper one
// row 1 (MX), so VGND is on both outer rails and VPWR on the shared middle rail.
constexpr Coord site_width = 460;
constexpr Coord row_height = 2720;
constexpr Coord height = 2 * row_height;
constexpr int greatest_sites = 29;
constexpr const char* site_name = "widedrive_dbl";

// met1 and li1 rails of the lower row; the upper row mirrors them
constexpr Coord vgnd_met1_half = 240;
constexpr Coord vgnd_li1_half = 85;
constexpr Coord vpwr_met1_lo = 2480, vpwr_met1_hi = 2960;
constexpr Coord vpwr_li1_lo = 2635, vpwr_li1_hi = 2805;

constexpr Coord nwell_lo = 1305, nwell_hi = 4135, nwell_overhang = 190;
constexpr Coord nsdm_lo = -190, nsdm_hi = 1015;
constexpr Coord psdm_lo = 1355, psdm_hi = 4085;

// lvtn stops short of the outer rail centres so that diagonal neighbours never meet
// at a corner point, and runs exactly to the side edges so that neighbours merge.
constexpr Coord lvtn_lo = 190, lvtn_hi = 1015;

// poly contact row of the lower gate band, as in the kit's hd inverters; the input
// pin sits on the li1 bus above it at track y = 1.19 um
constexpr Coord gate_contact_lo = 1075;

// li1 routing tracks of the hd cells
constexpr Coord track_x0 = 230, track_x_pitch = 460;
constexpr Coord track_y0 = 170, track_y_pitch = 340;

// nfet_01v8_lvt has no model bin below 0.42 um; pfet_01v8 is held to the same
constexpr Coord least_device_width = 420;

// mirror about the middle rail, from the lower row to the upper one
inline Coord mirror_y(Coord y) { return height - y; }
inline Rect mirror(const Rect& r) { return {r.x0, mirror_y(r.y1), r.x1, mirror_y(r.y0)}; }

inline Coord width_nm(int sites) { return sites * site_width; }
Coord nearest_track_x(Coord x);
Coord nearest_track_y(Coord y);

// Rails, wells, implants, lvtn and markers of a cell of the given number of sites
void draw(Cell& cell, int sites);

}  // namespace wd::frame
