# Liberty reader

import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def each(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or name in group.names):
                return group
        raise LibertyError(f"{self.kind} {' '.join(self.names)} has no {kind} {name or ''}".rstrip())


def _tokens(text, path):
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
            return
        position = match.end()

        # Skip comments and line joins
        comment, string, _, mark, word = match.groups()
        if comment is not None or (string is None and mark is None and word is None):
            continue
        yield (string[1:-1] if string is not None else mark or word), match.start()


def read_liberty(path):
    """Return the library group of a Liberty file, with its attributes and nested groups. A file
    that cannot be read or parsed is refused with LibertyError."""
    # Split the file into tokens
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read Liberty {path}: {error}") from error
    tokens = list(_tokens(text, path))
    position = 0

    # Give an offset's line number
    def where(offset):
        return f"{path}:{text.count(chr(10), 0, offset) + 1}"

    # Take the next token
    def take():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{path}: file ends inside a group")
        token = tokens[position]
        position += 1
        return token

    # Read an argument list
    def arguments():
        values = []
        while True:
            token, line = take()
            if token == ")":
                return values
            if token != ",":
                values.append(token)

    # Read a group body
    def body(group):
        while True:
            token, line = take()
            if token == "}":
                return group
            name = token
            mark, line = take()
            if mark == ":":
                # Read a simple attribute
                value, _ = take()
                end, line = take()
                if end != ";":
                    raise LibertyError(f"{where(line)}: attribute {name} does not end with ;")
                group.attributes[name] = value
            elif mark == "(":
                # Read groups and complex attributes
                values = arguments()
                after, line = take()
                if after == "{":
                    group.groups.append(body(Group(name, values)))
                elif after == ";":
                    group.complex[name] = values
                else:
                    raise LibertyError(f"{where(line)}: {name} (...) is followed by {after!r}")
            else:
                raise LibertyError(f"{where(line)}: cannot read {name} {mark}")

    # Read the library group
    kind, _ = take()
    if kind != "library" or take()[0] != "(":
        raise LibertyError(f"{path}: does not start with library (...)")
    names = arguments()
    if take()[0] != "{":
        raise LibertyError(f"{path}: library has no body")
    library = body(Group("library", names))
    if position != len(tokens):
        raise LibertyError(f"{path}: text after the library group")
    return library


def numbers(values, where):
    try:
        return [float(item) for value in values for item in value.split(",") if item.strip()]
    except ValueError as error:
        raise LibertyError(f"{where}: {error}") from error


def table(group, where):
    """Return the two index lists and the value rows of a table group."""
    first = numbers(group.complex.get("index_1", []), where)
    second = numbers(group.complex.get("index_2", []), where)
    flat = numbers(group.complex.get("values", []), where)
    if not first or not second or len(flat) != len(first) * len(second):
        raise LibertyError(f"{where}: table is {len(first)} by {len(second)} with {len(flat)} values")
    rows = [flat[index * len(second):(index + 1) * len(second)] for index in range(len(first))]
    return first, second, rows


def _bracket(axis, value):
    index = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    return index, (value - low) / (high - low)


def lookup(group, first_value, second_value, where):
    """Return the bilinear lookup of a table at two index values, extrapolated linearly past the
    table's edges."""
    first, second, rows = table(group, where)
    row, along_first = _bracket(first, first_value)
    column, along_second = _bracket(second, second_value)
    low = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * along_second
    high = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * along_second
    return low + (high - low) * along_first
