"""Liberty text -> neutral Group tree (syntax only; see reader.py for meaning).

A lark LALR parser with the contextual lexer, building model nodes directly
through an inline transformer (no intermediate parse tree).
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .model import Attribute, ComplexAttribute, Define, Group, LibertyError

GRAMMAR = Path(__file__).with_name("grammar.lark")


def _arg(token: Token) -> tuple[str, bool]:
    if token.type == "STRING":
        return token.value[1:-1], True
    return token.value, False


class _ToModel(Transformer):
    """Turns grammar rules into model nodes as the LALR parser reduces them."""

    def start(self, children):
        return children[0]

    def args(self, children):
        return [_arg(token) for token in children]

    def group(self, children):
        kind, args, *items = children
        args = args or []
        return Group(kind.value, [a for a, _ in args], items, kind.line, [q for _, q in args])

    def simple_attribute(self, children):
        name, value = children
        text, quoted = _arg(value)
        return Attribute(name.value, text, quoted, name.line)

    def complex_attribute(self, children):
        name, args = children
        args = args or []
        values, quoted = [a for a, _ in args], [q for _, q in args]
        if name.value == "define" and len(values) == 3:
            return Define(values[0], values[1], values[2], quoted, name.line)
        return ComplexAttribute(name.value, values, quoted, name.line)


@lru_cache(maxsize=1)
def _parser() -> Lark:
    return Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual",
                transformer=_ToModel(), maybe_placeholders=True)


def parse_text(text: str, source: str = "<text>") -> Group:
    """Parse Liberty text into its top-level Group; LibertyError names source and line."""
    try:
        tree = _parser().parse(text)
    except UnexpectedInput as err:
        raise LibertyError(_describe(err, text, source)) from None
    if not isinstance(tree, Group):
        raise LibertyError(f"{source}: no top-level group")
    return tree


def parse_file(path: str | Path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise LibertyError(f"{path}: cannot read Liberty file: {err.strerror}") from None
    return parse_text(text, str(path))


def _describe(err: UnexpectedInput, text: str, source: str) -> str:
    if isinstance(err, UnexpectedEOF) or (
            isinstance(err, UnexpectedToken) and err.token.type == "$END"):
        last = text.count("\n") + 1
        return f"{source}:{last}: unexpected end of file{_unclosed(text)}"
    if isinstance(err, UnexpectedToken):
        tok = err.token
        expected = ", ".join(sorted(err.expected))
        return f"{source}:{tok.line}: unexpected {tok.type} {tok.value!r}; expected one of: {expected}"
    if isinstance(err, UnexpectedCharacters):
        char = text[err.pos_in_stream] if err.pos_in_stream < len(text) else ""
        return f"{source}:{err.line}: unexpected character {char!r} at column {err.column}"
    return f"{source}:{getattr(err, 'line', '?')}: {err}"


def _unclosed(text: str) -> str:
    """Name the line of the innermost group left open, found by scanning tokens."""
    opened: list[int] = []
    try:
        for token in _parser().lex(text):
            if token.type == "LBRACE":
                opened.append(token.line)
            elif token.type == "RBRACE" and opened:
                opened.pop()
    except UnexpectedInput:
        return ""
    if not opened:
        return ""
    return f" (group opened at line {opened[-1]} is not closed)"
