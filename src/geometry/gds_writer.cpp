#include "geometry.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <set>

namespace wd {

namespace {

// GDSII record types and data types
enum : std::uint8_t {
    HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04,
    BGNSTR = 0x05, STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, SREF = 0x0a,
    TEXT = 0x0c, LAYER = 0x0d, DATATYPE = 0x0e, XY = 0x10, ENDEL = 0x11, SNAME = 0x12,
    TEXTTYPE = 0x16, PRESENTATION = 0x17, STRING = 0x19, STRANS = 0x1a, ANGLE = 0x1c,
};
enum : std::uint8_t { NODATA = 0, BITARRAY = 1, INT16 = 2, INT32 = 3, REAL8 = 5, ASCII = 6 };

class Stream {
public:
    explicit Stream(const std::string& path) : out_(path, std::ios::binary)
    {
        if (!out_)
            throw std::runtime_error("cannot write " + path);
    }

    void record(std::uint8_t type, std::uint8_t data, const std::string& bytes = "")
    {
        std::size_t length = 4 + bytes.size();
        put16(static_cast<std::uint16_t>(length));
        out_.put(static_cast<char>(type));
        out_.put(static_cast<char>(data));
        out_.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    }

    void int16s(std::uint8_t type, std::initializer_list<int> values)
    {
        std::string bytes;
        for (int v : values)
            append16(bytes, static_cast<std::uint16_t>(v));
        record(type, INT16, bytes);
    }

    void bits(std::uint8_t type, std::uint16_t value)
    {
        std::string bytes;
        append16(bytes, value);
        record(type, BITARRAY, bytes);
    }

    void int32s(std::uint8_t type, const std::vector<Coord>& values)
    {
        std::string bytes;
        for (Coord v : values) {
            auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
            for (int shift = 24; shift >= 0; shift -= 8)
                bytes.push_back(static_cast<char>((u >> shift) & 0xff));
        }
        record(type, INT32, bytes);
    }

    void reals(std::uint8_t type, std::initializer_list<double> values)
    {
        std::string bytes;
        for (double v : values)
            append_real8(bytes, v);
        record(type, REAL8, bytes);
    }

    void ascii(std::uint8_t type, std::string text)
    {
        if (text.size() % 2)
            text.push_back('\0');
        record(type, ASCII, text);
    }

    bool good() const { return out_.good(); }

private:
    void put16(std::uint16_t v)
    {
        out_.put(static_cast<char>(v >> 8));
        out_.put(static_cast<char>(v & 0xff));
    }

    static void append16(std::string& bytes, std::uint16_t v)
    {
        bytes.push_back(static_cast<char>(v >> 8));
        bytes.push_back(static_cast<char>(v & 0xff));
    }

    // Excess-64 base-16 floating point of the GDSII format
    static void append_real8(std::string& bytes, double value)
    {
        std::uint64_t bits = 0;
        if (value != 0.0) {
            bool negative = value < 0;
            double mantissa = std::fabs(value);
            int exponent = 64;
            while (mantissa >= 1.0) {
                mantissa /= 16.0;
                ++exponent;
            }
            while (mantissa < 1.0 / 16.0) {
                mantissa *= 16.0;
                --exponent;
            }
            auto fraction = static_cast<std::uint64_t>(std::llround(std::ldexp(mantissa, 56)));
            if (fraction >> 56) {
                fraction >>= 4;
                ++exponent;
            }
            bits = (static_cast<std::uint64_t>(negative) << 63) |
                   (static_cast<std::uint64_t>(exponent) << 56) | fraction;
        }
        for (int shift = 56; shift >= 0; shift -= 8)
            bytes.push_back(static_cast<char>((bits >> shift) & 0xff));
    }

    std::ofstream out_;
};

// A fixed time stamp keeps the file the same from run to run.
void timestamps(Stream& gds, std::uint8_t type)
{
    gds.int16s(type, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
}

void write_structure(Stream& gds, const Cell& cell)
{
    timestamps(gds, BGNSTR);
    gds.ascii(STRNAME, cell.name());

    for (const auto& s : cell.shapes()) {
        const Rect& r = s.rect;
        gds.record(BOUNDARY, NODATA);
        gds.int16s(LAYER, {s.layer.gds_layer});
        gds.int16s(DATATYPE, {s.layer.gds_datatype});
        gds.int32s(XY, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
        gds.record(ENDEL, NODATA);
    }

    for (const auto& l : cell.labels()) {
        gds.record(TEXT, NODATA);
        gds.int16s(LAYER, {l.layer.gds_layer});
        gds.int16s(TEXTTYPE, {l.layer.gds_datatype});
        gds.bits(PRESENTATION, 0x0005);  // centred both ways
        gds.int32s(XY, {l.at.x, l.at.y});
        gds.ascii(STRING, l.text);
        gds.record(ENDEL, NODATA);
    }

    for (const auto& i : cell.instances()) {
        gds.record(SREF, NODATA);
        gds.ascii(SNAME, i.cell->name());
        int angle = i.transform.gds_angle();
        bool reflect = i.transform.gds_reflect();
        if (reflect || angle) {
            gds.bits(STRANS, reflect ? 0x8000 : 0);
            if (angle)
                gds.reals(ANGLE, {static_cast<double>(angle)});
        }
        gds.int32s(XY, {i.transform.offset.x, i.transform.offset.y});
        gds.record(ENDEL, NODATA);
    }

    gds.record(ENDSTR, NODATA);
}

}  // namespace

void write_gds(const Cell& top, const std::string& path, const std::string& library)
{
    Stream gds(path);
    gds.int16s(HEADER, {600});
    timestamps(gds, BGNLIB);
    gds.ascii(LIBNAME, library);
    gds.reals(UNITS, {1e-3, 1e-9});

    std::set<const Cell*> written;
    std::function<void(const Cell&)> emit = [&](const Cell& cell) {
        if (written.count(&cell))
            return;
        for (const auto& i : cell.instances())
            emit(*i.cell);
        write_structure(gds, cell);
        written.insert(&cell);
    };
    emit(top);

    gds.record(ENDLIB, NODATA);
    if (!gds.good())
        throw std::runtime_error("error while writing " + path);
}

}  // namespace wd
