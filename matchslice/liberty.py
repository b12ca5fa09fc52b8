import re
from dataclasses import dataclass, field
from pathlib import Path

from matchslice import MatchsliceError

TOKENS = re.compile(r'\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise MatchsliceError(f"line {self.line}: {self.kind} {self.name} has {len(found)} {what}")
        return found[0]

    def number(self, key):
        if key not in self.attributes:
            raise MatchsliceError(f"line {self.line}: {self.kind} {self.name} has no {key}")
        try:
            return float(self.attributes[key])
        except ValueError:
            raise MatchsliceError(f"line {self.line}: {key} of {self.kind} {self.name} is not a number") from None

    def values(self):
        """The rows of a table group's values, as numbers."""
        rows = [arguments for key, arguments in self.complex if key == "values"]
        if len(rows) != 1:
            raise MatchsliceError(f"line {self.line}: {self.kind} has {len(rows)} values")
        try:
            return [[float(word) for word in text.split(",")] for text in rows[0]]
        except ValueError:
            raise MatchsliceError(f"line {self.line}: {self.kind} has a value that is not a number") from None


def _tokens(text, path):
    line = 1
    for match in TOKENS.finditer(text):
        word = match[0]
        start_line = line
        line += word.count("\n")
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        yield word, start_line
    if TOKENS.sub("", text).strip():
        raise MatchsliceError(f"{path}: text that is no Liberty token")


def _unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text, path="liberty"):
    tokens = list(_tokens(text, path))
    position = 0

    def take(wanted=None):
        nonlocal position
        if position >= len(tokens):
            raise MatchsliceError(f"{path}: ends inside a statement")
        word, line = tokens[position]
        if wanted and word != wanted:
            raise MatchsliceError(f"{path}:{line}: expected {wanted!r}, found {word!r}")
        position += 1
        return word, line

    def statement(parent):
        key, line = take()
        word, _ = take()
        if word == ":":
            value, _ = take()
            take(";")
            parent.attributes[key] = _unquote(value)
            return
        if word != "(":
            raise MatchsliceError(f"{path}:{line}: {key} is followed by {word!r}")
        arguments = []
        while True:
            word, _ = take()
            if word == ")":
                break
            if word != ",":
                arguments.append(_unquote(word))
        word, _ = take()
        if word == ";":
            parent.complex.append((key, arguments))
        elif word == "{":
            group = Group(key, arguments, line)
            while tokens[position][0] != "}" if position < len(tokens) else False:
                statement(group)
            take("}")
            parent.groups.append(group)
        else:
            raise MatchsliceError(f"{path}:{line}: {key} (...) is followed by {word!r}")

    top = Group("file", [], 0)
    while position < len(tokens):
        statement(top)
    libraries = top.all("library")
    if len(libraries) != 1:
        raise MatchsliceError(f"{path}: {len(libraries)} library groups")
    return libraries[0]


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    return parse(text, str(path))


def pins(cell):
    """{name: pin group} of a cell, the bits of its buses included."""
    found = {pin.name: pin for pin in cell.all("pin")}
    for bus in cell.all("bus"):
        found |= {pin.name: pin for pin in bus.all("pin")}
    return found


def timing(cell, pin, related):
    arcs = [group for group in pins(cell)[pin].all("timing") if group.attributes.get("related_pin") == related]
    if len(arcs) != 1:
        raise MatchsliceError(f"line {cell.line}: cell {cell.name} has {len(arcs)} arcs from {related} to {pin}")
    return arcs[0]
