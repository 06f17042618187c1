#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace wd {

// Database unit is 1 nm.
using Coord = std::int64_t;

// Converts a length in um, as written in the input files, to nm. Throws when the
// value is not on the 5 nm manufacturing grid.
Coord um_to_nm(double um);
std::string nm_to_um(Coord nm);

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    static Rect from_corners(Coord ax, Coord ay, Coord bx, Coord by);
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool contains(const Rect& other) const;
    Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
    bool operator==(const Rect& other) const
    {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
    bool operator<(const Rect& other) const;
};

struct Layer {
    std::string name;
    int gds_layer = 0;
    int gds_datatype = 0;
    std::string magic_type;
    bool operator==(const Layer& other) const
    {
        return gds_layer == other.gds_layer && gds_datatype == other.gds_datatype;
    }
    bool operator<(const Layer& other) const
    {
        return gds_layer != other.gds_layer ? gds_layer < other.gds_layer
                                            : gds_datatype < other.gds_datatype;
    }
};

// SKY130 layers by the kit's names
namespace layer {
extern const Layer nwell, nwell_label, nwell_pin;
extern const Layer pwell_label, pwell_pin;
extern const Layer diff, tap, poly, licon, npc;
extern const Layer li1, li1_label, li1_pin, mcon;
extern const Layer met1, met1_label, met1_pin;
extern const Layer nsdm, psdm, lvtn, hvtp;
extern const Layer areaid_standardc, pr_boundary;
const std::vector<Layer>& all();
}  // namespace layer

// The eight orientations, named as in LEF and DEF (R0 = N, MX = FS, ...)
enum class Orientation { R0, R90, R180, R270, MX, MY, MXR90, MYR90 };

const std::vector<Orientation>& all_orientations();
std::string orientation_name(Orientation orientation);

struct Transform {
    Orientation orientation = Orientation::R0;
    Point offset;

    Point apply(Point p) const;
    Rect apply(const Rect& r) const;
    // GDS STRANS: reflection about x before a counter-clockwise rotation
    bool gds_reflect() const;
    int gds_angle() const;
};

struct Shape {
    Layer layer;
    Rect rect;
};

struct Label {
    Layer layer;
    std::string text;
    Point at;
};

class Cell;

struct Instance {
    const Cell* cell = nullptr;
    Transform transform;
};

class Cell {
public:
    explicit Cell(std::string name) : name_(std::move(name)) {}

    const std::string& name() const { return name_; }
    void add(const Layer& layer, const Rect& rect);
    void add_label(const Layer& layer, const std::string& text, Point at);
    void add_instance(const Cell& cell, Transform transform);

    const std::vector<Shape>& shapes() const { return shapes_; }
    const std::vector<Label>& labels() const { return labels_; }
    const std::vector<Instance>& instances() const { return instances_; }

    // Shapes of this cell and every instance below it, in this cell's coordinates
    std::vector<Shape> flat_shapes() const;
    std::vector<Label> flat_labels() const;
    std::vector<Rect> shapes_on(const Layer& layer) const;

private:
    std::string name_;
    std::vector<Shape> shapes_;
    std::vector<Label> labels_;
    std::vector<Instance> instances_;
};

// Writes every cell reachable from top, subcells first, with 1 nm database units
void write_gds(const Cell& top, const std::string& path, const std::string& library = "widedrive");

// The flattened cell as a Magic .mag file for sky130A, with the comment on its second line
std::string mag_text(const Cell& top, const std::string& comment);

}  // namespace wd
