#include "geometry.hpp"

#include <algorithm>
#include <array>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace wd {

namespace {

// magscale 1 2: one .mag unit is 5 nm
constexpr Coord mag_unit = 5;

// Magic cuts exactly one licon or mcon from a contact tile of this size.
constexpr Coord cut_size = 170;

// Magic warns about a zero timestamp; a fixed one keeps the file the same from run to run.
constexpr long timestamp = 946684800;

const std::string hint_prefix = "MASKHINTS_";

enum class Slot { nwell, diff, tap, poly, licon, li1, mcon, met1, nsdm, psdm, lvtn, hvtp, npc, standardc };

using Bits = std::uint32_t;

Bits bit(Slot slot) { return Bits{1} << static_cast<int>(slot); }
bool has(Bits bits, Slot slot) { return (bits & bit(slot)) != 0; }

const std::vector<std::pair<Layer, Slot>>& slot_table()
{
    static const std::vector<std::pair<Layer, Slot>> table{
        {layer::nwell, Slot::nwell}, {layer::diff, Slot::diff}, {layer::tap, Slot::tap},
        {layer::poly, Slot::poly}, {layer::licon, Slot::licon}, {layer::li1, Slot::li1},
        {layer::mcon, Slot::mcon}, {layer::met1, Slot::met1}, {layer::nsdm, Slot::nsdm},
        {layer::psdm, Slot::psdm}, {layer::lvtn, Slot::lvtn}, {layer::hvtp, Slot::hvtp},
        {layer::npc, Slot::npc}, {layer::areaid_standardc, Slot::standardc}};
    return table;
}

bool find_slot(const Layer& l, Slot* slot)
{
    for (const auto& [known, s] : slot_table())
        if (known == l) {
            *slot = s;
            return true;
        }
    return false;
}

bool is_pin(const Layer& l)
{
    const std::string suffix = ".pin";
    return l.name.size() > suffix.size() && l.name.compare(l.name.size() - suffix.size(), suffix.size(), suffix) == 0;
}

[[noreturn]] void refuse(const std::string& what) { throw std::logic_error(".mag writer: " + what); }

std::string where(Point p) { return "(" + nm_to_um(p.x) + ", " + nm_to_um(p.y) + ") um"; }

// A place named in an error: the lower left corner of a rectangle
std::string where(const Rect& r) { return where(Point{r.x0, r.y0}); }

Coord to_mag(Coord nm)
{
    if (nm % mag_unit != 0)
        refuse(nm_to_um(nm) + " um is off the 5 nm grid");
    return nm / mag_unit;
}

std::string mag_rect(const Rect& r)
{
    std::ostringstream text;
    text << to_mag(r.x0) << " " << to_mag(r.y0) << " " << to_mag(r.x1) << " " << to_mag(r.y1);
    return text.str();
}

using BySlot = std::map<Slot, std::vector<Rect>>;

// Layers on a grid of every shape edge, so that each grid cell lies wholly inside or
// wholly outside each shape.
class Grid {
public:
    explicit Grid(const BySlot& shapes)
    {
        for (const auto& [slot, rects] : shapes)
            for (const Rect& r : rects) {
                xs_.insert(xs_.end(), {r.x0, r.x1});
                ys_.insert(ys_.end(), {r.y0, r.y1});
            }
        for (auto* edges : {&xs_, &ys_}) {
            std::sort(edges->begin(), edges->end());
            edges->erase(std::unique(edges->begin(), edges->end()), edges->end());
        }
        bits_.assign(static_cast<std::size_t>(columns() * rows()), 0);
        for (const auto& [slot, rects] : shapes)
            for (const Rect& r : rects)
                fill(r, slot);
    }

    int columns() const { return std::max(0, static_cast<int>(xs_.size()) - 1); }
    int rows() const { return std::max(0, static_cast<int>(ys_.size()) - 1); }
    Bits bits(int column, int row) const { return bits_[index(column, row)]; }
    Rect box(int column, int row) const { return {xs_[column], ys_[row], xs_[column + 1], ys_[row + 1]}; }
    Rect span(int column0, int row, int column1, int row1) const
    {
        return {xs_[column0], ys_[row], xs_[column1], ys_[row1]};
    }

    // Column and row ranges [first, last) covered by a rectangle on the grid
    std::array<int, 4> cover(const Rect& r) const
    {
        return {position(xs_, r.x0), position(ys_, r.y0), position(xs_, r.x1), position(ys_, r.y1)};
    }

private:
    void fill(const Rect& r, Slot slot)
    {
        auto [c0, r0, c1, r1] = cover(r);
        for (int row = r0; row < r1; ++row)
            for (int column = c0; column < c1; ++column)
                bits_[index(column, row)] |= bit(slot);
    }

    std::size_t index(int column, int row) const { return static_cast<std::size_t>(row * columns() + column); }

    static int position(const std::vector<Coord>& edges, Coord value)
    {
        return static_cast<int>(std::lower_bound(edges.begin(), edges.end(), value) - edges.begin());
    }

    std::vector<Coord> xs_, ys_;
    std::vector<Bits> bits_;
};

// One Magic type name per grid cell, empty where the plane has nothing
using TypeMap = std::vector<std::string>;

// Maximal runs along each row, stacked where a run of the row below has the same span
std::map<std::string, std::vector<Rect>> tiles(const Grid& grid, const TypeMap& types)
{
    using Run = std::tuple<int, int, std::string>;
    std::map<std::string, std::vector<Rect>> result;
    std::map<Run, int> open, next;
    auto close = [&](const Run& run, int row0, int row1) {
        auto [c0, c1, type] = run;
        result[type].push_back(grid.span(c0, row0, c1, row1));
    };

    for (int row = 0; row <= grid.rows(); ++row) {
        next.clear();
        for (int column = 0; row < grid.rows() && column < grid.columns();) {
            const std::string& type = types[static_cast<std::size_t>(row * grid.columns() + column)];
            int end = column + 1;
            while (end < grid.columns() && types[static_cast<std::size_t>(row * grid.columns() + end)] == type)
                ++end;
            if (!type.empty()) {
                Run run{column, end, type};
                auto found = open.find(run);
                next[run] = found == open.end() ? row : found->second;
            }
            column = end;
        }
        for (const auto& [run, start] : open)
            if (!next.count(run))
                close(run, start, row);
        open.swap(next);
    }
    for (auto& [type, rects] : result)
        std::sort(rects.begin(), rects.end());
    return result;
}

TypeMap plane(const Grid& grid, const std::function<std::string(Bits, const Rect&)>& type_of)
{
    TypeMap types(static_cast<std::size_t>(grid.columns() * grid.rows()));
    for (int row = 0; row < grid.rows(); ++row)
        for (int column = 0; column < grid.columns(); ++column)
            types[static_cast<std::size_t>(row * grid.columns() + column)] =
                type_of(grid.bits(column, row), grid.box(column, row));
    return types;
}

// n or p, from the select implant
bool n_type(Bits bits, const Rect& at)
{
    bool n = has(bits, Slot::nsdm), p = has(bits, Slot::psdm);
    if (n == p)
        refuse("diffusion at " + where(at) + (n ? " is under both nsdm and psdm" : " is under neither nsdm nor psdm"));
    return n;
}

// p diffusion and n tap sit in the n-well, n diffusion and p tap outside it.
void check_well(Bits bits, bool n, const Rect& at)
{
    bool in_well = has(bits, Slot::nwell);
    bool wanted = n == has(bits, Slot::tap);
    if (in_well != wanted)
        refuse(std::string(n ? "n" : "p") + (has(bits, Slot::tap) ? " tap" : " diffusion") + " at " + where(at) +
               (in_well ? " is inside" : " is outside") + " the n-well");
}

std::string transistor(Bits bits, bool n, const Rect& at)
{
    bool low = has(bits, Slot::lvtn), high = has(bits, Slot::hvtp), standard = has(bits, Slot::standardc);
    if (low && high)
        refuse("gate at " + where(at) + " is under both lvtn and hvtp");
    if (n) {
        if (high)
            refuse("nfet gate at " + where(at) + " is under hvtp");
        return low ? "nmoslvt" : standard ? "scnmos" : "nmos";
    }
    if (low)
        return "pmoslvt";
    if (high)
        return standard ? "scpmoshvt" : "pmoshvt";
    return standard ? "scpmos" : "pmos";
}

std::string active_type(Bits bits, const Rect& at)
{
    bool diff = has(bits, Slot::diff), tap = has(bits, Slot::tap), poly = has(bits, Slot::poly);
    if (!diff && !tap)
        return poly ? "poly" : "";
    if (diff && tap)
        refuse("diff and tap overlap at " + where(at));
    if (tap && poly)
        refuse("poly crosses tap at " + where(at));

    bool n = n_type(bits, at);
    check_well(bits, n, at);
    if (tap)
        return n ? "nsubdiff" : "psubdiff";
    if (!poly)
        return n ? "ndiff" : "pdiff";
    return transistor(bits, n, at);
}

std::string licon_type(Bits bits, const Rect& at)
{
    if (!has(bits, Slot::li1))
        refuse("licon at " + where(at) + " has no li1 over it");
    std::string below = active_type(bits, at);
    if (below == "poly")
        return "polycont";
    if (below == "ndiff" || below == "pdiff")
        return below + "c";
    if (below == "nsubdiff" || below == "psubdiff")
        return below + "cont";
    refuse("licon at " + where(at) + " is on " + (below.empty() ? "neither diffusion nor poly" : "a gate"));
}

std::string mcon_type(Bits bits, const Rect& at)
{
    if (!has(bits, Slot::li1) || !has(bits, Slot::met1))
        refuse("mcon at " + where(at) + " lacks li1 or met1");
    return "viali";
}

struct Cut {
    Rect rect;
    std::string type;
};

// Each cut is its own contact tile, typed by what lies under the whole of it.
std::vector<Cut> cuts(const Grid& grid, const std::vector<Rect>& rects,
                      std::string (*type_of)(Bits, const Rect&))
{
    std::vector<Cut> result;
    std::set<std::pair<int, int>> taken;
    for (const Rect& r : std::set<Rect>(rects.begin(), rects.end())) {
        if (r.width() != cut_size || r.height() != cut_size)
            refuse("contact at " + where(r) + " is not " + nm_to_um(cut_size) + " um square");
        auto [c0, r0, c1, r1] = grid.cover(r);
        std::set<std::string> types;
        for (int row = r0; row < r1; ++row)
            for (int column = c0; column < c1; ++column) {
                if (!taken.insert({column, row}).second)
                    refuse("contacts overlap at " + where(r));
                types.insert(type_of(grid.bits(column, row), grid.box(column, row)));
            }
        if (types.size() != 1)
            refuse("contact at " + where(r) + " sits on mixed layers");
        result.push_back({r, *types.begin()});
    }
    return result;
}

// Planes apart from the contacts, which take the place of what they join
std::string well_type(Bits bits, const Rect&) { return has(bits, Slot::nwell) ? "nwell" : ""; }

std::string active_plane_type(Bits bits, const Rect& at)
{
    return has(bits, Slot::licon) ? "" : active_type(bits, at);
}

std::string locali_type(Bits bits, const Rect&)
{
    bool contact = has(bits, Slot::licon) || has(bits, Slot::mcon);
    return has(bits, Slot::li1) && !contact ? "locali" : "";
}

std::string metal1_type(Bits bits, const Rect&)
{
    return has(bits, Slot::met1) && !has(bits, Slot::mcon) ? "metal1" : "";
}

// Sections in the order of Magic's own files
const std::vector<std::string>& type_order()
{
    static const std::vector<std::string> order{
        "nwell", "nmos", "scnmos", "pmos", "scpmos", "scpmoshvt", "pmoslvt", "pmoshvt", "nmoslvt",
        "ndiff", "pdiff", "ndiffc", "pdiffc", "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
        "poly", "polycont", "locali", "viali", "metal1"};
    return order;
}

struct Paint {
    std::map<std::string, std::vector<Rect>> rects;

    void add(const std::map<std::string, std::vector<Rect>>& more)
    {
        for (const auto& [type, list] : more)
            rects[type].insert(rects[type].end(), list.begin(), list.end());
    }

    void add(const std::vector<Cut>& more)
    {
        for (const auto& c : more)
            rects[c.type].push_back(c.rect);
    }
};

Paint paint(const Grid& grid, const BySlot& by_slot)
{
    auto on = [&](Slot slot) {
        auto found = by_slot.find(slot);
        return found == by_slot.end() ? std::vector<Rect>{} : found->second;
    };
    Paint result;
    result.add(tiles(grid, plane(grid, well_type)));
    result.add(tiles(grid, plane(grid, active_plane_type)));
    result.add(tiles(grid, plane(grid, locali_type)));
    result.add(tiles(grid, plane(grid, metal1_type)));
    result.add(cuts(grid, on(Slot::licon), licon_type));
    result.add(cuts(grid, on(Slot::mcon), mcon_type));
    return result;
}

struct MagLabel {
    std::string type;
    Rect rect;
    std::string text;
    int port = 0;
};

bool holds(const Rect& r, Point p) { return p.x >= r.x0 && p.x <= r.x1 && p.y >= r.y0 && p.y <= r.y1; }

std::string label_type(const Layer& l)
{
    if (l.magic_type.empty())
        refuse("layer " + l.name + " has no Magic type for its labels");
    return l.magic_type;
}

// The one name among the labels that lie on a pin shape
std::string pin_name(const Shape& pin, const std::vector<Label>& texts)
{
    std::set<std::string> names;
    for (const auto& t : texts)
        if (label_type(t.layer) == label_type(pin.layer) && holds(pin.rect, t.at))
            names.insert(t.text);
    if (names.size() != 1)
        refuse(pin.layer.name + " shape at " + where(pin.rect) + " has " +
               (names.empty() ? "no label" : "labels of more than one name"));
    return *names.begin();
}

// Pins become port labels over their whole shape, numbered by name as the kit numbers
// them. Magic writes a label's text at the centre of its rectangle, so a text elsewhere
// on the pin gets a label of its own at its point.
std::vector<MagLabel> mag_labels(const std::vector<Shape>& pins, const std::vector<Label>& texts)
{
    std::vector<std::string> names;
    for (const auto& p : pins)
        names.push_back(pin_name(p, texts));
    std::map<std::string, int> ports;
    for (const auto& n : std::set<std::string>(names.begin(), names.end()))
        ports.emplace(n, static_cast<int>(ports.size()) + 1);

    std::vector<MagLabel> result;
    for (std::size_t i = 0; i < pins.size(); ++i)
        result.push_back({label_type(pins[i].layer), pins[i].rect, names[i], ports[names[i]]});
    for (const auto& t : texts) {
        if (t.text.empty() || t.text.find_first_of(" \t\n") != std::string::npos)
            refuse("label '" + t.text + "' at " + where(t.at) + " is not one word");
        std::string type = label_type(t.layer);
        bool centred = std::any_of(result.begin(), result.end(), [&](const MagLabel& m) {
            return m.type == type && m.text == t.text && m.rect.x0 + m.rect.x1 == 2 * t.at.x &&
                   m.rect.y0 + m.rect.y1 == 2 * t.at.y;
        });
        if (centred)
            continue;
        auto port = ports.find(t.text);
        bool on_pin = port != ports.end() && std::any_of(pins.begin(), pins.end(), [&](const Shape& p) {
            return label_type(p.layer) == type && holds(p.rect, t.at);
        });
        result.push_back({type, {t.at.x, t.at.y, t.at.x, t.at.y}, t.text, on_pin ? port->second : 0});
    }
    return result;
}

std::string hint_property(const Grid& grid, Slot slot, const std::string& name)
{
    auto inside = tiles(grid, plane(grid, [&](Bits bits, const Rect&) { return has(bits, slot) ? name : ""; }));
    std::string text = "string " + name;
    for (const Rect& r : inside[name])
        text += " " + mag_rect(r);
    return text;
}

struct Sorted {
    std::vector<Shape> pins, boundary;
    BySlot by_slot;
};

Sorted sort_shapes(const std::vector<Shape>& shapes)
{
    Sorted sorted;
    for (const auto& s : shapes) {
        Slot slot{};
        if (is_pin(s.layer))
            sorted.pins.push_back(s);
        else if (s.layer == layer::pr_boundary)
            sorted.boundary.push_back(s);
        else if (find_slot(s.layer, &slot))
            sorted.by_slot[slot].push_back(s.rect);
        else
            refuse("no Magic type for layer " + s.layer.name);
    }
    if (sorted.boundary.size() > 1)
        refuse("more than one prBoundary shape");
    return sorted;
}

void write_paint(std::ostringstream& mag, const Paint& painted)
{
    for (const auto& [type, rects] : painted.rects)
        if (std::find(type_order().begin(), type_order().end(), type) == type_order().end())
            refuse("no section order for Magic type " + type);
    for (const auto& type : type_order()) {
        auto found = painted.rects.find(type);
        if (found == painted.rects.end())
            continue;
        std::vector<Rect> rects = found->second;
        std::sort(rects.begin(), rects.end());
        mag << "<< " << type << " >>\n";
        for (const Rect& r : rects)
            mag << "rect " << mag_rect(r) << "\n";
    }
}

void write_labels(std::ostringstream& mag, const std::vector<MagLabel>& labels)
{
    if (labels.empty())
        return;
    mag << "<< labels >>\n";
    for (const auto& l : labels) {
        mag << "rlabel " << l.type << " s " << mag_rect(l.rect) << " 0 " << l.text << "\n";
        if (l.port)
            mag << "port " << l.port << " nsew\n";
    }
}

void write_properties(std::ostringstream& mag, const Grid& grid, const Sorted& sorted)
{
    std::vector<std::string> properties;
    if (!sorted.boundary.empty())
        properties.push_back("string FIXED_BBOX " + mag_rect(sorted.boundary.front().rect));
    for (const auto& [l, slot] : slot_table())
        if (l.magic_type.rfind(hint_prefix, 0) == 0 && sorted.by_slot.count(slot))
            properties.push_back(hint_property(grid, slot, l.magic_type));
    std::sort(properties.begin(), properties.end());
    mag << "<< properties >>\n";
    for (const auto& p : properties)
        mag << p << "\n";
}

}  // namespace

std::string mag_text(const Cell& top, const std::string& comment)
{
    Sorted sorted = sort_shapes(top.flat_shapes());
    Grid grid(sorted.by_slot);

    std::ostringstream mag;
    mag << "magic\n# " << comment << "\ntech sky130A\nmagscale 1 2\ntimestamp " << timestamp << "\n";
    write_paint(mag, paint(grid, sorted.by_slot));
    write_labels(mag, mag_labels(sorted.pins, top.flat_labels()));
    write_properties(mag, grid, sorted);
    mag << "<< end >>\n";
    return mag.str();
}

}  // namespace wd
