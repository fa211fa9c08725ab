# LEF reader

import re
from dataclasses import dataclass, field
from pathlib import Path


class LefError(Exception):
    pass


_TOKEN = re.compile(r'"[^"]*"?|#.*|;|[^\s;"#]+')
_BLOCKS_ENDED_BY_KEYWORD = {"PROPERTYDEFINITIONS", "UNITS", "SPACING"}
_BLOCKS_ENDED_BY_NAME = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}


@dataclass
class _Rect:
    layer: str
    box: tuple
    line: int


@dataclass
class _Pin:
    name: str
    use: str = ""
    direction: str = ""
    three_state: bool = False
    rects: list = field(default_factory=list)


@dataclass
class _Macro:
    name: str
    line: int
    size: tuple = None
    size_line: int = 0
    site: str = ""
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)


class _LefReader:
    def __init__(self, path, text):
        self.path = path
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in _TOKEN.findall(line):
                if word.startswith("#"):
                    break
                if word.startswith('"') and (len(word) < 2 or not word.endswith('"')):
                    self.fail(number, "unterminated string")
                self.words.append((word, number))
        self.position = 0
        self.sites = {}
        self.macros = {}

    def fail(self, line, message):
        raise LefError(f"{self.path}:{line}: {message}")

    def at_end(self):
        return self.position >= len(self.words)

    def take(self, inside):
        if self.at_end():
            line = self.words[-1][1] if self.words else 0
            self.fail(line, f"file ends inside {inside}")
        word = self.words[self.position]
        self.position += 1
        return word

    def statement(self, inside):
        words = []
        while True:
            word, line = self.take(inside)
            if word == ";":
                return words
            words.append((word, line))

    def number(self, word, line, what):
        try:
            return float(word)
        except ValueError:
            self.fail(line, f"cannot read {what}: {word!r} is not a number")

    def size(self, words, line, what):
        values = [word for word, _ in words]
        if len(values) != 3 or values[1] != "BY":
            self.fail(line, f"cannot read SIZE of {what}: {' '.join(values)!r}")
        return (self.number(values[0], line, f"SIZE of {what}"),
                self.number(values[2], line, f"SIZE of {what}"))

    def end(self, kind, name, line, inside):
        """Read the name after an END and fail unless it closes the block being read."""
        closer, _ = self.take(inside)
        if closer != name:
            self.fail(line, f"END {closer} closes {kind} {name}")

    def skip_block(self, opener, closer, line):
        while True:
            word, _ = self.take(f"{opener} block from line {line}")
            if word == "END" and self.take(f"{opener} block")[0] == closer:
                return

    def read(self):
        while not self.at_end():
            word, line = self.take("library")
            if word == "SITE":
                name, _ = self.take("SITE")
                self.sites[name] = self.read_site(name, line)
            elif word == "MACRO":
                name, _ = self.take("MACRO")
                if name in self.macros:
                    self.fail(line, f"MACRO {name} is defined twice")
                self.macros[name] = self.read_macro(name, line)
            elif word == "END":
                closer, _ = self.take("END")
                if closer != "LIBRARY":
                    self.fail(line, f"unexpected END {closer}")
                return
            elif word in _BLOCKS_ENDED_BY_KEYWORD:
                self.skip_block(word, word, line)
            elif word in _BLOCKS_ENDED_BY_NAME:
                name, _ = self.take(word)
                self.skip_block(word, name, line)
            elif word != ";":
                self.statement(f"{word} statement on line {line}")

    def read_site(self, name, start):
        inside = f"SITE {name} from line {start}"
        size = None
        while True:
            word, line = self.take(inside)
            if word == "END":
                self.end("SITE", name, line, inside)
                if size is None:
                    self.fail(start, f"SITE {name} has no SIZE")
                return size, start
            if word == "SIZE":
                size = self.size(self.statement(inside), line, f"SITE {name}")
            else:
                self.statement(inside)

    def read_macro(self, name, start):
        inside = f"MACRO {name} from line {start}"
        macro = _Macro(name, start)
        while True:
            word, line = self.take(inside)
            if word == "END":
                self.end("MACRO", name, line, inside)
                if macro.size is None:
                    self.fail(start, f"MACRO {name} has no SIZE")
                return macro
            if word == "SIZE":
                macro.size = self.size(self.statement(inside), line, f"MACRO {name}")
                macro.size_line = line
            elif word == "SITE":
                words = self.statement(inside)
                if words:
                    macro.site = words[0][0]
            elif word == "PIN":
                pin_name, _ = self.take(inside)
                macro.pins.append(self.read_pin(pin_name, f"PIN {pin_name} of {inside}"))
            elif word == "OBS":
                macro.obstructions.extend(self.read_port(f"OBS of {inside}"))
            else:
                self.statement(inside)

    def read_pin(self, name, inside):
        pin = _Pin(name)
        while True:
            word, line = self.take(inside)
            if word == "END":
                self.end("PIN", name, line, inside)
                return pin
            if word == "USE":
                words = self.statement(inside)
                if len(words) != 1:
                    self.fail(line, f"cannot read USE of PIN {name}")
                pin.use = words[0][0]
            elif word == "DIRECTION":
                words = [value for value, _ in self.statement(inside)]
                if not words or words[0] not in ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU"):
                    self.fail(line, f"cannot read DIRECTION of PIN {name}")
                pin.direction = words[0]
                pin.three_state = words[1:] == ["TRISTATE"]
            elif word == "PORT":
                pin.rects.extend(self.read_port(f"PORT of {inside}"))
            else:
                self.statement(inside)

    def read_port(self, inside):
        rects = []
        layer = None
        while True:
            word, line = self.take(inside)
            if word == "END":
                return rects
            words = self.statement(inside)
            if word == "LAYER":
                if not words:
                    self.fail(line, "LAYER without a name")
                layer = words[0][0]
            elif word == "RECT":
                values = [value for value, _ in words]
                if values[:1] == ["MASK"]:
                    values = values[2:]
                if len(values) != 4:
                    self.fail(line, f"cannot read RECT: {' '.join(['RECT'] + values)!r}")
                if layer is None:
                    self.fail(line, "RECT before any LAYER")
                box = tuple(self.number(value, line, "RECT") for value in values)
                rects.append(_Rect(layer, box, line))


def read_lef(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read LEF {path}: {error}") from error
    reader = _LefReader(path, text)
    reader.read()
    if not reader.macros:
        raise LefError(f"{path}: no MACRO found")
    return reader
