#include "geometry.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <tuple>

namespace wd {

Coord um_to_nm(double um)
{
    double nm = um * 1000.0;
    Coord rounded = static_cast<Coord>(std::llround(nm));
    if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6 || rounded % 5 != 0)
        throw std::invalid_argument("length " + std::to_string(um) + " um is not on the 5 nm grid");
    return rounded;
}

std::string nm_to_um(Coord nm)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", static_cast<double>(nm) / 1000.0);
    return text;
}

Rect Rect::from_corners(Coord ax, Coord ay, Coord bx, Coord by)
{
    return {std::min(ax, bx), std::min(ay, by), std::max(ax, bx), std::max(ay, by)};
}

bool Rect::contains(const Rect& other) const
{
    return other.x0 >= x0 && other.y0 >= y0 && other.x1 <= x1 && other.y1 <= y1;
}

bool Rect::operator<(const Rect& other) const
{
    return std::tie(x0, y0, x1, y1) < std::tie(other.x0, other.y0, other.x1, other.y1);
}

namespace layer {
// magic_type: the Magic type of the layer's paint or labels, the mask-hints property for
// layers that Magic grows itself, and empty where the type follows from the layers around
const Layer nwell{"nwell", 64, 20, "nwell"};
const Layer nwell_label{"nwell.label", 64, 5, "nwell"};
const Layer nwell_pin{"nwell.pin", 64, 16, "nwell"};
const Layer pwell_label{"pwell.label", 64, 59, "pwell"};
const Layer pwell_pin{"pwell.pin", 122, 16, "pwell"};
const Layer diff{"diff", 65, 20, ""};
const Layer tap{"tap", 65, 44, ""};
const Layer poly{"poly", 66, 20, ""};
const Layer licon{"licon1", 66, 44, ""};
const Layer npc{"npc", 95, 20, "MASKHINTS_NPC"};
const Layer li1{"li1", 67, 20, "locali"};
const Layer li1_label{"li1.label", 67, 5, "locali"};
const Layer li1_pin{"li1.pin", 67, 16, "locali"};
const Layer mcon{"mcon", 67, 44, "viali"};
const Layer met1{"met1", 68, 20, "metal1"};
const Layer met1_label{"met1.label", 68, 5, "metal1"};
const Layer met1_pin{"met1.pin", 68, 16, "metal1"};
const Layer nsdm{"nsdm", 93, 44, "MASKHINTS_NSDM"};
const Layer psdm{"psdm", 94, 20, "MASKHINTS_PSDM"};
const Layer lvtn{"lvtn", 125, 44, "MASKHINTS_LVTN"};
const Layer hvtp{"hvtp", 78, 44, "MASKHINTS_HVTP"};
const Layer areaid_standardc{"areaid.standardc", 81, 4, "MASKHINTS_STDCELL"};
const Layer pr_boundary{"prBoundary", 235, 4, ""};

const std::vector<Layer>& all()
{
    static const std::vector<Layer> layers{
        nwell, nwell_label, nwell_pin, pwell_label, pwell_pin, diff, tap, poly, licon, npc,
        li1, li1_label, li1_pin, mcon, met1, met1_label, met1_pin, nsdm, psdm, lvtn, hvtp,
        areaid_standardc, pr_boundary};
    return layers;
}

}  // namespace layer

const std::vector<Orientation>& all_orientations()
{
    static const std::vector<Orientation> orientations{
        Orientation::R0, Orientation::R90, Orientation::R180, Orientation::R270,
        Orientation::MX, Orientation::MY, Orientation::MXR90, Orientation::MYR90};
    return orientations;
}

std::string orientation_name(Orientation orientation)
{
    switch (orientation) {
    case Orientation::R0: return "R0";
    case Orientation::R90: return "R90";
    case Orientation::R180: return "R180";
    case Orientation::R270: return "R270";
    case Orientation::MX: return "MX";
    case Orientation::MY: return "MY";
    case Orientation::MXR90: return "MXR90";
    case Orientation::MYR90: return "MYR90";
    }
    return "?";
}

Point Transform::apply(Point p) const
{
    Coord x = p.x, y = p.y;
    Point q;
    switch (orientation) {
    case Orientation::R0: q = {x, y}; break;
    case Orientation::R90: q = {-y, x}; break;
    case Orientation::R180: q = {-x, -y}; break;
    case Orientation::R270: q = {y, -x}; break;
    case Orientation::MX: q = {x, -y}; break;
    case Orientation::MY: q = {-x, y}; break;
    case Orientation::MXR90: q = {y, x}; break;
    case Orientation::MYR90: q = {-y, -x}; break;
    }
    return {q.x + offset.x, q.y + offset.y};
}

Rect Transform::apply(const Rect& r) const
{
    Point a = apply(Point{r.x0, r.y0});
    Point b = apply(Point{r.x1, r.y1});
    return Rect::from_corners(a.x, a.y, b.x, b.y);
}

bool Transform::gds_reflect() const
{
    return orientation == Orientation::MX || orientation == Orientation::MY ||
           orientation == Orientation::MXR90 || orientation == Orientation::MYR90;
}

int Transform::gds_angle() const
{
    switch (orientation) {
    case Orientation::R0: return 0;
    case Orientation::R90: return 90;
    case Orientation::R180: return 180;
    case Orientation::R270: return 270;
    case Orientation::MX: return 0;
    case Orientation::MY: return 180;
    case Orientation::MXR90: return 90;
    case Orientation::MYR90: return 270;
    }
    return 0;
}

void Cell::add(const Layer& layer, const Rect& rect)
{
    if (rect.empty())
        throw std::logic_error(name_ + ": empty rectangle on " + layer.name);
    shapes_.push_back({layer, rect});
}

void Cell::add_label(const Layer& layer, const std::string& text, Point at)
{
    labels_.push_back({layer, text, at});
}

void Cell::add_instance(const Cell& cell, Transform transform)
{
    instances_.push_back({&cell, transform});
}

static Transform compose(const Transform& outer, const Transform& inner)
{
    // Find the orientation whose action equals outer after inner on two test points.
    Transform result;
    Point origin = outer.apply(inner.apply(Point{0, 0}));
    Point ex = outer.apply(inner.apply(Point{1, 0}));
    Point ey = outer.apply(inner.apply(Point{0, 1}));
    for (Orientation o : all_orientations()) {
        Transform t{o, origin};
        if (t.apply(Point{1, 0}) == ex && t.apply(Point{0, 1}) == ey)
            return t;
    }
    return result;
}

static void flatten(const Cell& cell, const Transform& transform, std::vector<Shape>* shapes,
                    std::vector<Label>* labels)
{
    if (shapes)
        for (const auto& s : cell.shapes())
            shapes->push_back({s.layer, transform.apply(s.rect)});
    if (labels)
        for (const auto& l : cell.labels())
            labels->push_back({l.layer, l.text, transform.apply(l.at)});
    for (const auto& i : cell.instances())
        flatten(*i.cell, compose(transform, i.transform), shapes, labels);
}

std::vector<Shape> Cell::flat_shapes() const
{
    std::vector<Shape> shapes;
    flatten(*this, Transform{}, &shapes, nullptr);
    return shapes;
}

std::vector<Label> Cell::flat_labels() const
{
    std::vector<Label> labels;
    flatten(*this, Transform{}, nullptr, &labels);
    return labels;
}

std::vector<Rect> Cell::shapes_on(const Layer& layer) const
{
    std::vector<Rect> rects;
    for (const auto& s : flat_shapes())
        if (s.layer == layer)
            rects.push_back(s.rect);
    return rects;
}

}  // namespace wd
