"""A small reader of Liberty files, enough for the project's checks of its own tables."""

import math
import re


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name() == name)]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            what = f"{kind} ({name})" if name is not None else kind
            raise LibertyError(f"line {self.line}: {self.kind} ({self.name()}) has {len(found)} groups {what}, not one")
        return found[0]

    def number(self, key):
        if key not in self.simple:
            raise LibertyError(f"line {self.line}: {self.kind} ({self.name()}) has no {key}")
        value = finite(self.simple[key])
        if value is None:
            raise LibertyError(f"line {self.line}: {key} of {self.kind} ({self.name()}) is not a number: {self.simple[key]!r}")
        return value


# We refuse nan and inf, which float() takes. A failed measurement can leave them in a table,
# and every comparison with nan is false, so a check would pass it. float() also reads 1_0 as 10.
PLAIN_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def finite(text):
    if not PLAIN_NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


def tokens(text):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        token = match.group(0)
        if not (token.isspace() or token.startswith("/*") or token == "\\\n"):
            yield token, line
        line += token.count("\n")
        position = match.end()


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """Returns the library group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("the file ends inside a statement")
        token, line = stream[position]
        if expected is not None and token != expected:
            raise LibertyError(f"line {line}: expected {expected!r}, found {token!r}")
        position += 1
        return token, line

    def statement(parent):
        name, line = take()
        token, _ = take()
        if token == ":":
            value, _ = take()
            if value in ("(", ")", "{", "}", ";", ":", ","):
                raise LibertyError(f"line {line}: {name} has no value")
            if name in parent.simple:
                raise LibertyError(f"line {line}: {name} is set twice in {parent.kind} ({parent.name()})")
            parent.simple[name] = unquote(value)
            if position < len(stream) and stream[position][0] == ";":
                take(";")
            return
        if token != "(":
            raise LibertyError(f"line {line}: expected ':' or '(' after {name!r}, found {token!r}")
        args = []
        while True:
            token, _ = take()
            if token == ")":
                break
            if token != ",":
                args.append(unquote(token))
        token, _ = take()
        if token == "{":
            group = Group(name, args, line)
            while position < len(stream) and stream[position][0] != "}":
                statement(group)
            take("}")
            parent.groups.append(group)
        elif token == ";":
            parent.complex.setdefault(name, []).append(args)
        else:
            raise LibertyError(f"line {line}: expected '{{' or ';' after {name} (...), found {token!r}")

    root = Group("file", [], 1)
    while position < len(stream):
        statement(root)
    libraries = root.children("library")
    if len(libraries) != 1 or len(root.groups) != 1:
        raise LibertyError(f"expected one library group, found {len(root.groups)} groups")
    return libraries[0]


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {error}")
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}")


def numbers(args, what):
    values = []
    for arg in args:
        for field in arg.split(","):
            field = field.strip()
            value = finite(field)
            if value is None:
                raise LibertyError(f"{what}: {field!r} is not a number")
            values.append(value)
    return values


class Table:
    def __init__(self, group):
        what = f"line {group.line}: {group.kind}"
        for key in ("index_1", "values"):
            if key not in group.complex:
                raise LibertyError(f"{what} has no {key}")
        self.index_1 = numbers(group.complex["index_1"][0], what)
        self.index_2 = numbers(group.complex["index_2"][0], what) if "index_2" in group.complex else []
        rows = group.complex["values"][0]
        self.values = [numbers([row], what) for row in rows]
        width = len(self.index_2) if self.index_2 else len(self.index_1)
        height = len(self.index_1) if self.index_2 else 1
        if len(self.values) != height or any(len(row) != width for row in self.values):
            raise LibertyError(f"{what}: values are not {height} rows of {width}")

    def at(self, i, j):
        return self.values[i][j]
