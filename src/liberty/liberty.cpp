#include "liberty.hpp"

#include "geometry/errors.hpp"

#include <cctype>
#include <cmath>
#include <cerrno>
#include <cstdlib>

namespace wd {

namespace {

struct Token {
    std::string text;
    long line;
    bool quoted;
};

std::vector<Token> tokenize(const std::string& text, const std::string& source)
{
    std::vector<Token> tokens;
    long line = 1;
    std::size_t i = 0;
    const std::string punctuation = "(){};:,";
    while (i < text.size()) {
        const char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '\\' && i + 1 < text.size() && (text[i + 1] == '\n' || text[i + 1] == '\r')) {
            ++i;
        } else if (text.compare(i, 2, "/*") == 0) {
            const std::size_t end = text.find("*/", i + 2);
            if (end == std::string::npos)
                throw LibertyError(source + ":" + std::to_string(line) + ": comment never ends");
            for (std::size_t k = i; k < end; ++k)
                line += text[k] == '\n';
            i = end + 2;
        } else if (c == '"') {
            std::size_t end = i + 1;
            while (end < text.size() && text[end] != '"') {
                if (text[end] == '\\')
                    ++end;
                ++end;
            }
            if (end >= text.size())
                throw LibertyError(source + ":" + std::to_string(line) + ": string never ends");
            std::string body;
            for (std::size_t k = i + 1; k < end; ++k) {
                if (text[k] == '\\' && k + 1 < end && (text[k + 1] == '\n' || text[k + 1] == '\r'))
                    continue;
                if (text[k] == '\n')
                    ++line;
                else
                    body += text[k];
            }
            tokens.push_back({body, line, true});
            i = end + 1;
        } else if (punctuation.find(c) != std::string::npos) {
            tokens.push_back({std::string(1, c), line, false});
            ++i;
        } else {
            std::size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) &&
                   punctuation.find(text[end]) == std::string::npos && text[end] != '"')
                ++end;
            tokens.push_back({text.substr(i, end - i), line, false});
            i = end;
        }
    }
    return tokens;
}

class Parser {
public:
    Parser(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

    LibertyGroup parse()
    {
        LibertyGroup root;
        root.kind = "file";
        while (position_ < tokens_.size())
            statement(root);
        if (root.groups.size() != 1 || root.groups.front().kind != "library" || !root.simple.empty() ||
            !root.complex.empty())
            throw LibertyError(source_ + ": expected one library group and nothing else");
        return std::move(root.groups.front());
    }

private:
    const Token& take()
    {
        if (position_ >= tokens_.size())
            throw LibertyError(source_ + ": the file ends inside a statement");
        return tokens_[position_++];
    }

    [[noreturn]] void fail(const Token& at, const std::string& message) const
    {
        throw LibertyError(source_ + ":" + std::to_string(at.line) + ": " + message);
    }

    void expect(const std::string& what)
    {
        const Token& t = take();
        if (t.quoted || t.text != what)
            fail(t, "expected '" + what + "', found '" + t.text + "'");
    }

    bool is(const Token& t, const char* what) const { return !t.quoted && t.text == what; }

    void statement(LibertyGroup& parent)
    {
        const Token name = take();
        if (name.quoted || (name.text.size() == 1 && std::string("(){};:,").find(name.text) != std::string::npos))
            fail(name, "expected a name, found '" + name.text + "'");
        const Token& next = take();
        if (is(next, ":")) {
            const Token& value = take();
            if (!value.quoted && value.text.size() == 1 && std::string("(){};:,").find(value.text) != std::string::npos)
                fail(value, "expected a value after '" + name.text + " :'");
            parent.simple[name.text] = value.text;
            if (position_ < tokens_.size() && is(tokens_[position_], ";"))
                ++position_;
            return;
        }
        if (!is(next, "("))
            fail(next, "expected ':' or '(' after '" + name.text + "'");
        std::vector<std::string> args;
        for (;;) {
            const Token& t = take();
            if (is(t, ")"))
                break;
            if (is(t, ","))
                continue;
            if (!t.quoted && t.text.size() == 1 && std::string("{};:(").find(t.text) != std::string::npos)
                fail(t, "unexpected '" + t.text + "' in the arguments of '" + name.text + "'");
            args.push_back(t.text);
        }
        const Token& end = take();
        if (is(end, "{")) {
            LibertyGroup group;
            group.kind = name.text;
            group.args = std::move(args);
            group.line = name.line;
            while (position_ < tokens_.size() && !is(tokens_[position_], "}"))
                statement(group);
            expect("}");
            parent.groups.push_back(std::move(group));
        } else if (is(end, ";")) {
            parent.complex[name.text].push_back(std::move(args));
        } else {
            fail(end, "expected '{' or ';' after '" + name.text + " (...)'");
        }
    }

    std::vector<Token> tokens_;
    std::string source_;
    std::size_t position_ = 0;
};

std::string where(const LibertyGroup& g) { return "line " + std::to_string(g.line) + ": " + g.kind + " (" + g.name() + ")"; }

}  // namespace

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& k) const
{
    std::vector<const LibertyGroup*> found;
    for (const auto& g : groups)
        if (g.kind == k)
            found.push_back(&g);
    return found;
}

const LibertyGroup* LibertyGroup::find(const std::string& k, const std::string& n) const
{
    for (const auto& g : groups)
        if (g.kind == k && g.name() == n)
            return &g;
    return nullptr;
}

const LibertyGroup& LibertyGroup::child(const std::string& k, const std::string& n) const
{
    const LibertyGroup* found = nullptr;
    int count = 0;
    for (const auto& g : groups)
        if (g.kind == k && (n.empty() || g.name() == n)) {
            found = &g;
            ++count;
        }
    if (count != 1)
        throw LibertyError(where(*this) + " has " + std::to_string(count) + " groups " + k +
                           (n.empty() ? "" : " (" + n + ")") + ", not one");
    return *found;
}

double LibertyGroup::number(const std::string& key) const
{
    auto it = simple.find(key);
    if (it == simple.end())
        throw LibertyError(where(*this) + " has no " + key);
    return liberty_numbers(it->second, where(*this) + " " + key).at(0);
}

std::vector<double> liberty_numbers(const std::string& list, const std::string& what)
{
    std::vector<double> values;
    std::size_t start = 0;
    while (start <= list.size()) {
        std::size_t end = list.find(',', start);
        if (end == std::string::npos)
            end = list.size();
        std::string field = list.substr(start, end - start);
        const auto first = field.find_first_not_of(" \t\r\n");
        const auto last = field.find_last_not_of(" \t\r\n");
        field = first == std::string::npos ? "" : field.substr(first, last - first + 1);
        char* stop = nullptr;
        errno = 0;
        const double value = std::strtod(field.c_str(), &stop);
        if (field.empty() || *stop != '\0' || errno == ERANGE)
            throw LibertyError(what + ": '" + field + "' is not a number");
        values.push_back(value);
        start = end + 1;
    }
    return values;
}

LibertyGroup parse_liberty(const std::string& text, const std::string& source)
{
    return Parser(tokenize(text, source), source).parse();
}

LibertyGroup read_liberty(const std::string& path)
{
    return parse_liberty(read_input(path, "Liberty file"), path);
}

const LibertyGroup& only_timing_arc(const LibertyGroup& cell, const std::string& source)
{
    const LibertyGroup* timing = nullptr;
    for (const auto* pin : cell.children("pin"))
        for (const auto* t : pin->children("timing")) {
            if (timing)
                throw LibertyError(source + ": " + cell.name() + " has more than one timing arc");
            timing = t;
        }
    if (!timing)
        throw LibertyError(source + ": " + cell.name() + " has no timing arc");
    return *timing;
}

LibertyTable read_table(const LibertyGroup& group, const std::string& source)
{
    const std::string what = source + ": " + where(group);
    auto list = [&](const char* key) -> const std::vector<std::string>& {
        auto it = group.complex.find(key);
        if (it == group.complex.end() || it->second.size() != 1)
            throw LibertyError(what + " needs one " + key);
        return it->second.front();
    };
    LibertyTable table;
    const auto& index_1 = list("index_1");
    const auto& index_2 = list("index_2");
    if (index_1.size() != 1 || index_2.size() != 1)
        throw LibertyError(what + ": an index is one quoted list");
    table.index_1 = liberty_numbers(index_1.front(), what + " index_1");
    table.index_2 = liberty_numbers(index_2.front(), what + " index_2");
    for (const auto& row : list("values"))
        table.values.push_back(liberty_numbers(row, what + " values"));
    if (table.values.size() != table.index_1.size())
        throw LibertyError(what + ": " + std::to_string(table.values.size()) + " rows of values for " +
                           std::to_string(table.index_1.size()) + " points of index_1");
    for (const auto& row : table.values)
        if (row.size() != table.index_2.size())
            throw LibertyError(what + ": a row of " + std::to_string(row.size()) + " values for " +
                               std::to_string(table.index_2.size()) + " points of index_2");
    return table;
}

bool same_index(const std::vector<double>& first, const std::vector<double>& second)
{
    if (first.size() != second.size())
        return false;
    for (std::size_t k = 0; k < first.size(); ++k)
        if (!(std::abs(second[k] / first[k] - 1) < 1e-5))
            return false;
    return true;
}

}  // namespace wd
