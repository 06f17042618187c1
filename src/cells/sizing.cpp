#include "sizing.hpp"

#include "geometry/errors.hpp"

#include <toml++/toml.hpp>

#include <set>
#include <sstream>

namespace wd {

const std::vector<LibraryCell>& library_cells()
{
    static const std::vector<LibraryCell> cells{
        {"widedrive__inv_4", Function::inverter, false, 4},
        {"widedrive__inv_8", Function::inverter, false, 8},
        {"widedrive__inv_16", Function::inverter, false, 16},
        {"widedrive__inv_24", Function::inverter, false, 24},
        {"widedrive__buf_4", Function::buffer, false, 4},
        {"widedrive__buf_8", Function::buffer, false, 8},
        {"widedrive__buf_16", Function::buffer, false, 16},
        {"widedrive__clkbuf_8", Function::buffer, true, 8},
        {"widedrive__clkbuf_16", Function::buffer, true, 16},
        {"widedrive__clkbuf_24", Function::buffer, true, 24},
        {"widedrive__clkinv_16", Function::inverter, true, 16},
    };
    return cells;
}

const LibraryCell* find_library_cell(const std::string& name)
{
    for (const auto& c : library_cells())
        if (c.name == name)
            return &c;
    return nullptr;
}

namespace {

long line_of(const toml::node& node) { return static_cast<long>(node.source().begin.line); }

// A missing key is reported at the line of its table, the entry's or its first stage's.
const toml::node& require(const toml::table& entry, const std::string& key, const std::string& prefix,
                          const CellSizing& s)
{
    const toml::node* node = entry.get(key);
    if (!node)
        throw InputError(s.file, prefix.empty() ? s.line : s.line_of("first"),
                         s.name + ": missing key '" + prefix + key + "'");
    return *node;
}

Coord length(const toml::table& entry, const std::string& key, const std::string& prefix, const CellSizing& s)
{
    const toml::node& node = require(entry, key, prefix, s);
    double um;
    if (auto f = node.value_exact<double>())
        um = *f;
    else if (auto i = node.value_exact<std::int64_t>())
        um = static_cast<double>(*i);
    else
        throw InputError(s.file, line_of(node), s.name + ": '" + prefix + key + "' must be a length in um");
    try {
        return um_to_nm(um);
    } catch (const std::invalid_argument& e) {
        throw InputError(s.file, line_of(node), s.name + ": '" + prefix + key + "': " + e.what());
    }
}

std::string word_of(const toml::node& node, const std::string& key, const CellSizing& s,
                    const std::set<std::string>& allowed)
{
    auto text = node.value_exact<std::string>();
    if (!text || !allowed.count(*text)) {
        std::string list;
        for (const auto& a : allowed)
            list += (list.empty() ? "" : ", ") + a;
        throw InputError(s.file, line_of(node), s.name + ": '" + key + "' must be one of " + list);
    }
    return *text;
}

std::string word(const toml::table& entry, const std::string& key, const CellSizing& s,
                 const std::set<std::string>& allowed)
{
    return word_of(require(entry, key, "", s), key, s, allowed);
}

void note_keys(const toml::table& entry, const std::set<std::string>& keys, const std::string& prefix, CellSizing& s)
{
    for (const auto& [k, v] : entry) {
        std::string key(k.str());
        if (!keys.count(key))
            throw InputError(s.file, line_of(v), s.name + ": unknown key '" + prefix + key + "'");
        s.key_lines[prefix + key] = line_of(v);
    }
}

void read_stage(const toml::table& entry, const std::string& prefix, const CellSizing& s, StageSizing& stage)
{
    const toml::node& node = require(entry, "fingers", prefix, s);
    auto count = node.value_exact<std::int64_t>();
    if (!count || *count < 1)
        throw InputError(s.file, line_of(node),
                         s.name + ": '" + prefix + "fingers' must be a whole number of at least 1");
    stage.fingers = static_cast<int>(*count);

    stage.nfets = stage.fingers;
    if (const toml::node* nfets = entry.get("nfets")) {
        auto value = nfets->value_exact<std::int64_t>();
        if (!value || *value < 1 || *value > stage.fingers)
            throw InputError(s.file, line_of(*nfets),
                             s.name + ": '" + prefix + "nfets' must be a whole number from 1 to " + prefix +
                                 "fingers (" + std::to_string(stage.fingers) + ")");
        stage.nfets = static_cast<int>(*value);
    }
    stage.wn = length(entry, "wn", prefix, s);
    stage.wp = length(entry, "wp", prefix, s);
}

// A buffer's first stage is its table `first`; an inverter has none.
void read_first_stage(const toml::table& entry, CellSizing& s)
{
    const toml::node* node = entry.get("first");
    if (!s.is_buffer()) {
        if (node)
            throw InputError(s.file, line_of(*node), s.name + ": an inverter has no first stage");
        return;
    }
    if (!node)
        throw InputError(s.file, s.line, s.name + ": a buffer needs its first stage, a table 'first'");
    const toml::table* first = node->as_table();
    if (!first)
        throw InputError(s.file, line_of(*node), s.name + ": 'first' must be a table of fingers, wn and wp");
    note_keys(*first, {"fingers", "nfets", "wn", "wp"}, "first.", s);
    read_stage(*first, "first.", s, s.first);
    s.has_first = true;
}

}  // namespace

std::vector<CellSizing> parse_sizing(const std::string& text, const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse(text, path);
    } catch (const toml::parse_error& e) {
        throw InputError(path, static_cast<long>(e.source().begin.line), std::string(e.description()));
    }

    std::vector<CellSizing> result;
    for (const auto& [key, node] : root) {
        CellSizing s;
        s.name = std::string(key.str());
        s.file = path;
        s.line = static_cast<long>(key.source().begin.line);
        const toml::table* entry = node.as_table();
        if (!entry)
            throw InputError(path, s.line, s.name + ": expected a table of sizes");
        s.cell = find_library_cell(s.name);
        if (!s.cell)
            throw InputError(path, s.line, "unknown cell '" + s.name + "'");

        static const std::set<std::string> keys{"fingers", "nfets", "wn", "wp",
                                                "gate_contacts", "strap", "source_tabs", "first"};
        note_keys(*entry, keys, "", s);
        StageSizing output;
        read_stage(*entry, "", s, output);
        s.fingers = output.fingers;
        s.nfets = output.nfets;
        s.wn = output.wn;
        s.wp = output.wp;
        s.gate_contacts = word(*entry, "gate_contacts", s, {"lower", "both"});
        s.strap = word(*entry, "strap", s, {"met1"});
        if (const toml::node* tabs = entry->get("source_tabs"))
            s.source_tabs = word_of(*tabs, "source_tabs", s, {"none", "met1"});
        read_first_stage(*entry, s);
        result.push_back(s);
    }
    if (result.empty())
        throw InputError(path, 0, "the sizing file names no cell");
    return result;
}

std::vector<CellSizing> read_sizing(const std::string& path)
{
    return parse_sizing(read_input(path, "sizing file"), path);
}

}  // namespace wd
