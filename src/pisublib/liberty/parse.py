"""Liberty text -> neutral Group tree (syntax only; see reader.py for meaning).

One master regular expression splits the text into tokens; a small
recursive-descent parser builds the model nodes from them. The syntax is
Liberty's as OpenSTA reads it:

    group             : NAME ( [arg {, arg}] ) { item* } [;]
    simple attribute  : NAME : value [;]        (the line may end it)
    complex attribute : NAME ( [arg {, arg}] ) ;

An arg is a quoted string or a bare word; a bare word may hold a bus range
such as ``A_ADDR[9:0]``. A simple attribute's value is a quoted string or the
bare text up to ';' or the end of the line (``0.5 * VDD`` keeps its spaces).
Comments (``/* */``, ``//``) and backslash-newline continuations are white
space. Token text and quoting are kept as written, and so is a simple
attribute's missing ';', so that the writer gives the file back as read.
"""
from __future__ import annotations

import re
from pathlib import Path

from .model import Attribute, ComplexAttribute, Define, Group, LibertyError

_STRING = r'"[^"\\]*(?:\\[\s\S][^"\\]*)*"'
_WORD = r"(?:[A-Za-z0-9_.+\-*!&|^'<>$%@~?=#]+|\[[^\]\s\"{}();,]*\]|[\[\]]|/(?![*/]))+"
_VALUE = r"(?:[^;\"\s{}/\\]|/(?![*/]))(?:[^;\"\n{}/\\]+|/(?![*/]))*(?<![ \t])"
_SKIP = r"(?:[ \t\f\r\n]+|/\*[\s\S]*?\*/|//[^\n]*|\\[ \t]*\r?\n)+"

_TOKENS = re.compile(rf"""
    (?:{_SKIP})?
  (?: (?P<word>{_WORD})
  | (?P<punct>[(){{}},;])
  | (?P<string>{_STRING})
  | (?P<colon>:(?:[ \t\f\r\n]|\\[ \t]*\r?\n)*(?:(?P<qvalue>{_STRING})|(?P<value>{_VALUE}))?)
  | (?P<bad>[\s\S])
  | (?P<end>\Z) )
""", re.VERBOSE)

_SHOW = {"word": "WORD", "string": "STRING", "colon": "':'", "punct": None, "bad": "character"}


class _Token:
    """One token: its kind, text (a string's without quotes), position; for ':' the value."""
    __slots__ = ("kind", "text", "pos", "quoted", "end")

    def __init__(self, kind: str, text: str | None, pos: int, quoted: bool = False, end: int = 0):
        self.kind, self.text, self.pos, self.quoted, self.end = kind, text, pos, quoted, end


def _tokenize(text: str) -> list[_Token]:
    """Every token of the text in order; white space and comments lead each match."""
    tokens = []
    append = tokens.append
    for m in _TOKENS.finditer(text):
        kind = m.lastgroup
        if kind == "word":
            append(_Token("word", m.group(kind), m.start(kind)))
        elif kind == "punct":
            append(_Token(m.group(kind), m.group(kind), m.start(kind)))
        elif kind == "string":
            append(_Token("string", m.group(kind)[1:-1], m.start(kind), True))
        elif kind == "end":
            break
        elif kind == "bad":
            append(_Token("bad", m.group(kind), m.start(kind)))
        else:
            append(_colon_token(m))
    return tokens


def _colon_token(m: re.Match) -> _Token:
    quoted, bare, start = m.group("qvalue"), m.group("value"), m.start("colon")
    if quoted is not None:
        return _Token("colon", quoted[1:-1], start, True, m.end())
    if bare is not None:
        return _Token("colon", bare, start, False, m.end())
    return _Token("colon", None, start, False, m.end())


class _Parser:
    """Recursive descent over the token list; line numbers counted as positions advance."""

    def __init__(self, text: str, source: str):
        self.text, self.source = text, source
        self.tokens = _tokenize(text)
        self.i = 0
        self._line, self._line_pos = 1, 0
        self.open_lines: list[int] = []

    def line(self, pos: int) -> int:
        if pos < self._line_pos:
            return self.text.count("\n", 0, pos) + 1
        self._line += self.text.count("\n", self._line_pos, pos)
        self._line_pos = pos
        return self._line

    def error(self, token: _Token | None, expected: str) -> LibertyError:
        if token is None:
            last = self.text.count("\n") + 1
            opened = (f" (group opened at line {self.open_lines[-1]} is not closed)"
                      if self.open_lines else "")
            return LibertyError(f"{self.source}:{last}: unexpected end of file{opened}; expected {expected}")
        line = self.text.count("\n", 0, token.pos) + 1
        if token.kind == "bad":
            column = token.pos - (self.text.rfind("\n", 0, token.pos) + 1) + 1
            return LibertyError(f"{self.source}:{line}: unexpected character {token.text!r} "
                                f"at column {column}; expected {expected}")
        shown = _SHOW.get(token.kind) or "token"
        text = ":" if token.kind == "colon" else token.text
        return LibertyError(f"{self.source}:{line}: unexpected {shown} {text!r}; expected {expected}")

    def peek(self) -> _Token | None:
        return self.tokens[self.i] if self.i < len(self.tokens) else None

    def take(self, kind: str, expected: str) -> _Token:
        token = self.peek()
        if token is None or token.kind != kind:
            raise self.error(token, expected)
        self.i += 1
        return token

    def args(self) -> tuple[list[str], list[bool]]:
        """After '(': args up to and including ')'."""
        values, quoted = [], []
        token = self.peek()
        if token is not None and token.kind == ")":
            self.i += 1
            return values, quoted
        while True:
            token = self.peek()
            if token is None or token.kind not in ("word", "string"):
                raise self.error(token, "a word or a quoted string")
            values.append(token.text)
            quoted.append(token.quoted)
            self.i += 1
            token = self.peek()
            if token is not None and token.kind == ",":
                self.i += 1
                continue
            self.take(")", "',' or ')'")
            return values, quoted

    def item(self):
        name = self.take("word", "an attribute or group name, or '}'")
        line = self.line(name.pos)
        token = self.peek()
        if token is not None and token.kind == "colon":
            return self.simple(name, line, token)
        self.take("(", "':' or '('")
        values, quoted = self.args()
        token = self.peek()
        if token is not None and token.kind == "{":
            self.i += 1
            return self.group_body(Group(name.text, values, [], line, quoted))
        self.take(";", "';' or '{'")
        if name.text == "define" and len(values) == 3:
            return Define(values[0], values[1], values[2], quoted, line)
        return ComplexAttribute(name.text, values, quoted, line)

    def simple(self, name: _Token, line: int, colon: _Token) -> Attribute:
        if colon.text is None:
            self.i += 1
            raise self.error(self.peek(), f"a value for {name.text}")
        self.i += 1
        token = self.peek()
        ended = token is not None and token.kind == ";"
        if ended:
            self.i += 1
        elif "\n" not in self.text[colon.end:token.pos if token else len(self.text)]:
            raise self.error(token, "';' or the end of the line")
        return Attribute(name.text, colon.text, colon.quoted, line, ended)

    def group_body(self, group: Group) -> Group:
        """After '{': items up to and including '}' and an optional ';'."""
        self.open_lines.append(group.line)
        items = group.items
        while True:
            token = self.peek()
            if token is not None and token.kind == "}":
                self.i += 1
                break
            items.append(self.item())
        self.open_lines.pop()
        token = self.peek()
        if token is not None and token.kind == ";":
            self.i += 1
        return group

    def library(self) -> Group:
        top = self.item()
        if not isinstance(top, Group):
            raise LibertyError(f"{self.source}:{top.line}: no top-level group "
                               f"({top.name} is an attribute)")
        token = self.peek()
        if token is not None:
            raise self.error(token, "the end of file after the top-level group")
        return top


def parse_text(text: str, source: str = "<text>") -> Group:
    """Parse Liberty text into its top-level Group; LibertyError names source and line."""
    return _Parser(text, source).library()


def parse_file(path: str | Path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise LibertyError(f"{path}: cannot read Liberty file: {err.strerror}") from None
    except UnicodeDecodeError as err:
        raise LibertyError(f"{path}: not a text file: {err}") from None
    return parse_text(text, str(path))


def parse_arguments(text: str, source: str = "<arguments>") -> tuple[list[str], list[bool]]:
    """A complex attribute's argument list as written on a command line, with or without its
    parentheses: ``"0.1, 0.2", "0.3, 0.4"`` or ``(1, pf)``; returns the values and their quoting."""
    parser = _Parser(text, source)
    token = parser.peek()
    if token is not None and token.kind == "(":
        parser.i += 1
    else:
        parser.tokens.append(_Token(")", ")", len(text)))
    values, quoted = parser.args()
    if not values:
        raise LibertyError(f"{source}: no value in {text!r}")
    token = parser.peek()
    if token is not None:
        raise parser.error(token, "the end of the values")
    return values, quoted
