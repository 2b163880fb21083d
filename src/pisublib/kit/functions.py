"""Liberty function strings: parse and evaluate  ( ! ' * & + | ^ and juxtaposition )."""
from __future__ import annotations

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    """A function string that does not parse."""


def _tokens(text: str) -> list[str]:
    out = []
    for m in _TOKEN.finditer(text):
        tok = m.group(1) or m.group(2) or m.group(3)
        if tok and not tok.isspace():
            out.append(tok)
    return out


class _Parser:
    """Precedence, loosest first, as OpenSTA's function grammar: + and | (or), then * & and
    juxtaposition (and), then ^ (xor), then ! and ' (not)."""

    def __init__(self, text: str):
        self.text, self.toks, self.pos = text, _tokens(text), 0

    def peek(self) -> str | None:
        return self.toks[self.pos] if self.pos < len(self.toks) else None

    def take(self) -> str:
        tok = self.peek()
        if tok is None:
            raise FunctionError(f"unexpected end of function {self.text!r}")
        self.pos += 1
        return tok

    def parse(self):
        node = self.or_expr()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} in function {self.text!r}")
        return node

    def or_expr(self):
        node = self.and_expr()
        while self.peek() in ("+", "|"):
            self.take()
            node = ("or", node, self.and_expr())
        return node

    def and_expr(self):
        node = self.xor_expr()
        while self.peek() in ("*", "&") or (self.peek() not in (None, "+", "|", "^", ")", "'")):
            if self.peek() in ("*", "&"):
                self.take()
            node = ("and", node, self.xor_expr())
        return node

    def xor_expr(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        if self.peek() == "!":
            self.take()
            node = ("not", self.unary())
        else:
            node = self.atom()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def atom(self):
        tok = self.take()
        if tok == "(":
            node = self.or_expr()
            if self.take() != ")":
                raise FunctionError(f"missing ')' in function {self.text!r}")
            return node
        if tok in ("0", "1"):
            return ("const", tok == "1")
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", tok):
            return ("pin", tok)
        raise FunctionError(f"unexpected {tok!r} in function {self.text!r}")


def parse_function(text: str):
    return _Parser(text).parse()


def evaluate(tree, values: dict[str, bool]) -> bool:
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"function names pin {tree[1]!r} with no value")
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a and b, "or": a or b, "xor": a != b}[kind]


def pins_of(tree) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(t) for t in tree[1:]))


def truth_table(function: str, inputs: list[str]) -> dict[tuple[bool, ...], bool]:
    """Output for every input vector, inputs in the given order."""
    tree = parse_function(function)
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"function {function!r} names pins {sorted(unknown)} not among {inputs}")
    return {vec: evaluate(tree, dict(zip(inputs, vec)))
            for vec in itertools.product((False, True), repeat=len(inputs))}
