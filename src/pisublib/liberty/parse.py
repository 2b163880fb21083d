"""Liberty text -> neutral Group tree (syntax only; see reader.py for meaning).

The reader is a lark LALR(1) parser: the grammar is liberty.lark beside this file, the
terminals come from a custom lexer (one compiled master regular expression) and an inline
transformer builds the model nodes as rules are reduced. The Lark object is built once a
process. The syntax is Liberty's as OpenSTA reads it:

    group             : NAME ( [arg {, arg}] ) { item* } [;]
    simple attribute  : NAME : value [;]        (the line may end it)
    complex attribute : NAME ( [arg {, arg}] ) ;

An arg is a quoted string or a bare word; a bare word may hold a bus range
such as ``A_ADDR[9:0]``. A simple attribute's value is a quoted string or the
bare text up to ';' or the end of the line (``0.5 * VDD`` keeps its spaces); the
lexer takes it right after ':'. Comments (``/* */``, ``//``) and backslash-newline
continuations are white space. Token text and quoting are kept as written, and so
is a simple attribute's missing ';', so that the writer gives the file back as read.
Text it cannot read raises LibertyError naming the source, line and column.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from lark import Lark, Transformer
from lark.exceptions import UnexpectedToken
from lark.lexer import Lexer

from .model import Attribute, ComplexAttribute, Define, Group, LibertyError

GRAMMAR = Path(__file__).with_name("liberty.lark")

_STRING = r'"[^"\\]*(?:\\[\s\S][^"\\]*)*"'
_WORD = r"(?:[A-Za-z0-9_.+\-*!&|^'<>$%@~?=#]+|\[[^\]\s\"{}();,]*\]|[\[\]]|/(?![*/]))+"
_VALUE = r"(?:[^;\"\s{}/\\]|/(?![*/]))(?:[^;\"\n{}/\\]+|/(?![*/]))*(?<![ \t])"
_SKIP = r"(?:[ \t\f\r\n]+|/\*[\s\S]*?\*/|//[^\n]*|\\[ \t]*\r?\n)+"

# Group names are the grammar's terminals; `colon` becomes VALUE (+ SEMI or EOL) or COLON,
# `bad` a BAD terminal that no rule takes.
_TOKENS = re.compile(rf"""
    (?:{_SKIP})?
  (?: (?P<WORD>{_WORD})
  | (?P<STRING>{_STRING})
  | (?P<colon>:(?:[ \t\f\r\n]|\\[ \t]*\r?\n)*
        (?:(?:(?P<qvalue>{_STRING})|(?P<value>{_VALUE}))(?P<semi>(?:{_SKIP})?;)?)?)
  | (?P<LPAR>\() | (?P<RPAR>\)) | (?P<LBRACE>\{{) | (?P<RBRACE>\}}) | (?P<COMMA>,) | (?P<SEMI>;)
  | (?P<bad>[\s\S])
  | (?P<end>\Z) )
""", re.VERBOSE)
_SKIP_AT = re.compile(rf"(?:{_SKIP})?")

_SHOWN = {"LPAR": "(", "RPAR": ")", "LBRACE": "{", "RBRACE": "}", "COMMA": ",", "SEMI": ";"}
_EXPECTED = {"WORD": "a word", "STRING": "a quoted string", "VALUE": "':' and a value",
             "EOL": "the end of the line", "LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'",
             "RBRACE": "'}'", "COMMA": "','", "SEMI": "';'", "$END": "the end of the text"}


class _Token:
    """One terminal for the parser: its type, text (a string's without quotes), offset, the line
    of a WORD, and whether a VALUE was quoted. Lighter than lark's Token; the parser reads .type."""
    __slots__ = ("type", "value", "start_pos", "line", "quoted")
    column = end_line = end_column = end_pos = None

    def __init__(self, type_: str, value: str | None, start_pos: int, line: int = 0, quoted: bool = False):
        self.type, self.value, self.start_pos, self.line, self.quoted = type_, value, start_pos, line, quoted


class _LibertyLexer(Lexer):
    """The terminals of a Liberty text, in order, from one master regular expression."""
    __future_interface__ = 1

    def __init__(self, lexer_conf=None):
        pass

    def lex(self, lexer_state, parser_state):
        return _tokens(getattr(lexer_state.text, "text", lexer_state.text))


def _tokens(text: str):
    """The lexer proper: every terminal of the text; a WORD carries its line."""
    count, line, counted = text.count, 1, 0
    for m in _TOKENS.finditer(text):
        kind = m.lastgroup
        if kind == "WORD":
            pos = m.start(kind)
            line += count("\n", counted, pos)
            counted = pos
            yield _Token("WORD", m.group(kind), pos, line)
        elif kind == "STRING":
            yield _Token("STRING", m.group(kind)[1:-1], m.start(kind))
        elif kind == "colon":
            yield from _value_tokens(m, text)
        elif kind == "end":
            return
        elif kind == "bad":
            yield _Token("BAD", m.group(kind), m.start(kind))
        else:
            yield _Token(kind, None, m.start(kind))


def _value_tokens(m: re.Match, text: str):
    """':' and its value: VALUE, then SEMI, or EOL where a line ends before the next token;
    neither where the next token is on the same line (the parser then names it). No value: COLON."""
    start, quoted, bare = m.start("colon"), m.group("qvalue"), m.group("value")
    if quoted is not None:
        yield _Token("VALUE", quoted[1:-1], start, 0, True)
    elif bare is not None:
        yield _Token("VALUE", bare, start)
    else:
        yield _Token("COLON", ":", start)
        return
    if m.group("semi") is not None:
        yield _Token("SEMI", None, m.end() - 1)
    elif "\n" in _SKIP_AT.match(text, m.end()).group():
        yield _Token("EOL", None, m.end())


class _ToModel(Transformer):
    """The grammar's rules -> model nodes, called by the LALR parser as it reduces each rule."""

    def start(self, children):
        return children[0]

    def group(self, children):
        return children[0]

    def open(self, children):
        name, values, quoted = children[0]
        return Group(name.value, values, [], name.line, quoted)

    def add(self, children):
        body, item = children
        body.items.append(item)
        return body

    def bare_head(self, children):
        return children[0], [], []

    def head(self, children):
        values, quoted = children[2]
        return children[0], values, quoted

    def simple(self, children):
        name, value, end = children
        return Attribute(name.value, value.value, value.quoted, name.line, end.type == "SEMI")

    def complex(self, children):
        name, values, quoted = children[0]
        if name.value == "define" and len(values) == 3:
            return Define(values[0], values[1], values[2], quoted, name.line)
        return ComplexAttribute(name.value, values, quoted, name.line)

    def first_value(self, children):
        token = children[0]
        return [token.value], [token.type == "STRING"]

    def next_value(self, children):
        values, quoted = children[0]
        token = children[2]
        values.append(token.value)
        quoted.append(token.type == "STRING")
        return children[0]

    def no_arguments(self, children):
        return [], []

    def bracketed_arguments(self, children):
        return children[1]

    def arguments(self, children):
        return children[0]


@lru_cache(maxsize=1)
def _parser() -> Lark:
    """The LALR parser of liberty.lark with the custom lexer and the inline transformer."""
    return Lark(GRAMMAR.read_text(), parser="lalr", lexer=_LibertyLexer, transformer=_ToModel(),
                start=["start", "arguments"])


# ---------------------------------------------------------------- errors

def _line_column(text: str, pos: int) -> tuple[int, int]:
    return text.count("\n", 0, pos) + 1, pos - (text.rfind("\n", 0, pos) + 1) + 1


def _shown(token) -> str:
    if token.type == "WORD":
        return f"WORD {token.value!r}"
    if token.type == "STRING":
        return f"STRING {token.value!r}"
    if token.type == "VALUE":
        return f"':' with the value {token.value!r}"
    if token.type == "BAD":
        return f"character {token.value!r}"
    if token.type == "EOL":
        return "end of the line"
    return f"token {_SHOWN.get(token.type, token.value)!r}"


def _expected(err: UnexpectedToken) -> str:
    """The terminals the parser would have taken there, in words. LALR's merged states list some
    terminals that a reduction would then refuse; the interactive parser tries each one."""
    names = err.expected
    interactive = getattr(err, "interactive_parser", None)
    if interactive is not None:
        names = interactive.accepts()
    words = sorted(_EXPECTED.get(name, name) for name in names)
    return " or ".join(words) if words else "nothing more"


def _open_group(text: str) -> str:
    """The innermost group left open at the end of the text, by the line of its head's name,
    found by a scan of the terminals (only on the error path)."""
    opened, head, previous = [], 0, None
    for token in _tokens(text):
        if token.type == "LPAR" and previous is not None and previous.type == "WORD":
            head = previous.line
        elif token.type == "LBRACE":
            opened.append(head)
        elif token.type == "RBRACE" and opened:
            opened.pop()
        previous = token
    return f" (group opened at line {opened[-1]} is not closed)" if opened else ""


def _error(err: UnexpectedToken, text: str, source: str) -> LibertyError:
    """The parser's complaint as a LibertyError naming the source, line and column."""
    token, expected = err.token, _expected(err)
    if token.type == "$END":
        line, column = _line_column(text, len(text))
        return LibertyError(f"{source}:{line}:{column}: unexpected end of file{_open_group(text)}; "
                            f"expected {expected}")
    line, column = _line_column(text, token.start_pos)
    if token.type == "COLON":
        after = _TOKENS.match(text, token.start_pos + 1)
        found = "end of file" if after.lastgroup == "end" else repr(after.group(after.lastgroup))
        return LibertyError(f"{source}:{line}:{column}: ':' without a value (found {found}); "
                            f"expected a value")
    return LibertyError(f"{source}:{line}:{column}: unexpected {_shown(token)}; expected {expected}")


def _parse(text: str, source: str, start: str):
    try:
        return _parser().parse(text, start=start)
    except UnexpectedToken as err:
        raise _error(err, text, source) from None


# ---------------------------------------------------------------- entry points

def parse_text(text: str, source: str = "<text>") -> Group:
    """Parse Liberty text into its top-level Group; LibertyError names source, line and column."""
    return _parse(text, source, "start")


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
    if _TOKENS.match(text).lastgroup == "end":
        raise LibertyError(f"{source}: no value in {text!r}")
    values, quoted = _parse(text, source, "arguments")
    if not values:
        raise LibertyError(f"{source}: no value in {text!r}")
    return values, quoted
