import re
from dataclasses import dataclass

from matchslice import MatchsliceError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


@dataclass(frozen=True)
class Node:
    kind: str
    parts: tuple = ()
    name: str = ""


@dataclass(frozen=True)
class Function:
    """One output's function in cell.toml: OUT = expression, with ! & | ^ ?: and parentheses."""

    output: str
    tree: Node

    @property
    def inputs(self):
        return sorted(_names(self.tree))

    def value(self, levels):
        return _value(self.tree, levels)

    def liberty(self, rename=str):
        return _liberty(self.tree, rename)

    def verilog(self, rename=str):
        return _verilog(self.tree, rename)


def parse(text):
    if text.count("=") != 1:
        raise MatchsliceError(f"function {text!r}: write OUTPUT = expression")
    output, expression = (part.strip() for part in text.split("="))
    if not re.fullmatch(r"[A-Za-z_]\w*", output):
        raise MatchsliceError(f"function {text!r}: {output!r} is not an output name")
    tokens = []
    for match in TOKEN.finditer(expression):
        if match[1]:
            tokens.append(("name", match[1]))
        elif match[2] and not match[2].isspace():
            if match[2] not in "!&|^?:()":
                raise MatchsliceError(f"function {text!r}: unknown operator {match[2]!r}")
            tokens.append(("op", match[2]))
    parser = _Parser(tokens, text)
    tree = parser.choice()
    if parser.at < len(tokens):
        raise MatchsliceError(f"function {text!r}: unexpected {tokens[parser.at][1]!r}")
    if output in _names(tree):
        raise MatchsliceError(f"function {text!r}: the output feeds itself")
    return Function(output, tree)


class _Parser:
    def __init__(self, tokens, text):
        self.tokens, self.text, self.at = tokens, text, 0

    def peek(self):
        return self.tokens[self.at][1] if self.at < len(self.tokens) else None

    def take(self, wanted=None):
        if self.at >= len(self.tokens) or (wanted and self.tokens[self.at][1] != wanted):
            raise MatchsliceError(f"function {self.text!r}: expected {wanted or 'more'}")
        self.at += 1
        return self.tokens[self.at - 1]

    def choice(self):
        condition = self.either()
        if self.peek() != "?":
            return condition
        self.take("?")
        then = self.choice()
        self.take(":")
        return Node("?", (condition, then, self.choice()))

    def binary(self, operator, lower):
        left = lower()
        while self.peek() == operator:
            self.take(operator)
            left = Node(operator, (left, lower()))
        return left

    def either(self):
        return self.binary("|", self.differ)

    def differ(self):
        return self.binary("^", self.both)

    def both(self):
        return self.binary("&", self.unary)

    def unary(self):
        if self.peek() == "!":
            self.take("!")
            return Node("!", (self.unary(),))
        if self.peek() == "(":
            self.take("(")
            inner = self.choice()
            self.take(")")
            return inner
        kind, word = self.take()
        if kind != "name":
            raise MatchsliceError(f"function {self.text!r}: unexpected {word!r}")
        return Node("name", name=word)


def _names(node):
    return {node.name} if node.kind == "name" else set().union(*(_names(part) for part in node.parts))


def _value(node, levels):
    if node.kind == "name":
        if node.name not in levels:
            raise MatchsliceError(f"no level given for {node.name}")
        return int(bool(levels[node.name]))
    values = [_value(part, levels) for part in node.parts]
    if node.kind == "!":
        return 1 - values[0]
    if node.kind == "&":
        return values[0] & values[1]
    if node.kind == "|":
        return values[0] | values[1]
    if node.kind == "^":
        return values[0] ^ values[1]
    return values[1] if values[0] else values[2]


def _liberty(node, rename):
    if node.kind == "name":
        return rename(node.name)
    parts = [_liberty(part, rename) for part in node.parts]
    if node.kind == "!":
        return f"!{parts[0]}" if node.parts[0].kind == "name" else f"!({parts[0]})"
    if node.kind == "?":
        return f"(({parts[0]})&({parts[1]}))|(!({parts[0]})&({parts[2]}))"
    return f"({parts[0]}){node.kind}({parts[1]})"


def _verilog(node, rename):
    if node.kind == "name":
        return rename(node.name)
    parts = [_verilog(part, rename) for part in node.parts]
    if node.kind == "!":
        return f"~{parts[0]}" if node.parts[0].kind == "name" else f"~({parts[0]})"
    if node.kind == "?":
        return f"({parts[0]}) ? ({parts[1]}) : ({parts[2]})"
    return f"({parts[0]}) {node.kind} ({parts[1]})"
