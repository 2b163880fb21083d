"""Liberty syntax: parse_text / parse_file keep token text, quoting and order; errors name the line."""
import random
import re
from pathlib import Path

import pytest
from lark import Lark

from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.model import Attribute, ComplexAttribute, Define, Group, LibertyError
from pisublib.liberty.compare import diff_groups
from pisublib.liberty import parse
from pisublib.liberty.parse import parse_arguments, parse_file, parse_text
from pisublib.liberty.write import write_text

SMALL = """/* block
   comment */
library (small) {
  // line comment
  time_unit : "1ns";
  delay_model : table_lookup;
  k_volt : 0.5*VDD;
  k_spaced : 0.5 * VDD ;
  define (my_attr, cell, string);
  wire_load_selection ("sel") {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (1.27008e+06, 3.1752e+06, 500k);
  }
  repeated : 1;
  repeated : 2;
  cell (c1) {
    table : "L L : - : L ,\\
             H - : - : N ";
    values ( \\
      "1, 2", \\
      "3, 4" \\
    );
  }
}
"""


def test_groups_attributes_and_token_text():
    lib = parse_text(SMALL)
    assert (lib.kind, lib.args, lib.args_quoted, lib.line) == ("library", ["small"], [False], 3)
    assert lib.items[0] == Attribute("time_unit", "1ns", True, 5)
    assert lib.items[1] == Attribute("delay_model", "table_lookup", False, 6)
    assert lib.items[2].value == "0.5*VDD" and not lib.items[2].quoted
    assert lib.items[3].value == "0.5 * VDD"
    assert lib.items[4] == Define("my_attr", "cell", "string", [False, False, False], 9)
    sel = lib.items[5]
    assert (sel.kind, sel.args, sel.args_quoted) == ("wire_load_selection", ["sel"], [True])
    assert sel.items[0] == ComplexAttribute("wire_load_from_area", ["0", "635", "0_1k"],
                                            [False, False, False], 11)
    assert sel.items[1].values == ["1.27008e+06", "3.1752e+06", "500k"]


def test_repeated_attributes_kept_in_order():
    lib = parse_text(SMALL)
    assert [a.value for a in lib.attributes("repeated")] == ["1", "2"]
    assert lib.attribute("repeated").value == "2"


def test_continuations_and_multiline_string():
    cell = parse_text(SMALL).group("cell", "c1")
    assert cell.attribute("table").value == "L L : - : L ,\\\n             H - : - : N "
    assert cell.complex("values").values == ["1, 2", "3, 4"]
    assert cell.complex("values").quoted == [True, True]


def test_shipped_wire_load_from_area_keeps_0_1k():
    lib = parse_file(shipped_liberty("typ_1p20V_25C"))
    sel = lib.group("wire_load_selection", "4_metls_routing")
    first = sel.items[0]
    assert first.values == ["0", "635", "0_1k"]
    assert [w.name for w in lib.groups("wire_load")][:3] == ["Zero", "0_1k", "0_5k"]


def test_empty_group_args():
    g = parse_text("library (x) {\n  cell (c) {\n    timing () {\n    }\n  }\n}\n")
    timing = next(next(g.groups("cell")).groups("timing"))
    assert timing.args == [] and timing.items == [] and timing.line == 3


@pytest.mark.parametrize("text, line, words", [
    # unbalanced brace: the '}' on line 5 closes the cell, the library (line 1) stays open
    ("library (x) {\n  a : 1;\n  cell (c) {\n    b : 2;\n}\n", 6, ["end of file", "line 1 is not closed"]),
    # one brace too many
    ("library (x) {\n  a : 1;\n}\n}\n", 4, ["'}'"]),
    # a stray token between attributes
    ("library (x) {\n  a : 1;\n  stray\n  b : 2;\n}\n", 4, ["b"]),
    # a stray character
    ("library (x) {\n  a : 1;\n  b : 2; ;\n}\n", 3, ["';'"]),
    # a missing semicolon after a complex attribute
    ("library (x) {\n  a (1, 2)\n  b : 2;\n}\n", 3, ["b"]),
    # an attribute without a value
    ("library (x) {\n  a : ;\n}\n", 2, ["';'"]),
])
def test_garbled_text_names_line(text, line, words):
    with pytest.raises(LibertyError) as err:
        parse_text(text, "garbled.lib")
    message = str(err.value)
    assert re.match(rf"garbled\.lib:{line}:\d+: ", message), message
    for word in words:
        assert word in message, message


def test_unclosed_group_names_the_open_group_line():
    text = "library (x) {\n  cell (c) {\n    pin (A) {\n      d : 1;\n    }\n  }\n"
    with pytest.raises(LibertyError, match=r"garbled.lib:7:1: unexpected end of file .*line 1 is not closed"):
        parse_text(text, "garbled.lib")


def test_garbled_shipped_file_names_line(tmp_path):
    lines = shipped_liberty("typ_1p20V_25C").read_text().splitlines(keepends=True)
    stray_at = 5000
    lines.insert(stray_at, "  @@stray_token@@\n")          # becomes file line 5001
    path = tmp_path / "garbled.lib"
    path.write_text("".join(lines))
    with pytest.raises(LibertyError) as err:
        parse_file(path)
    # the stray word is read as a name; the parser fails on the token after it, on line 5002
    assert str(err.value).startswith(f"{path}:5002:13: unexpected STRING '0.00278511, ")


def test_dropped_closing_brace_in_shipped_file(tmp_path):
    text = shipped_liberty("typ_1p20V_25C").read_text()
    assert text.rstrip().endswith("}")
    path = tmp_path / "cut.lib"
    path.write_text(text.rstrip()[:-1])
    with pytest.raises(LibertyError, match="unexpected end of file.*line 19 is not closed"):
        parse_file(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        parse_file(tmp_path / "nokit.lib")


def test_top_level_is_a_group():
    assert isinstance(parse_text("library (x) {\n}\n"), Group)
    with pytest.raises(LibertyError):
        parse_text("a : 1;\n")
    with pytest.raises(LibertyError):
        parse_text("")


def test_small_text_round_trip_keeps_every_form():
    first = parse_text(SMALL)
    text = write_text(first)
    assert diff_groups(first, parse_text(text)) == []
    for piece in ("k_volt : 0.5*VDD;", "k_spaced : 0.5 * VDD;", "define (my_attr, cell, string);",
                  "wire_load_from_area (0, 635, 0_1k);", 'wire_load_selection ("sel") {',
                  'table : "L L : - : L ,\\\n             H - : - : N ";'):
        assert piece in text, piece


def test_a_simple_attribute_may_end_at_the_line_but_not_mid_line():
    lib = parse_text("library (x) {\n  a : 1\n  b : \"t\"\n  c : 2;\n}\n")
    assert [(i.name, i.value, i.semicolon) for i in lib.items] == [
        ("a", "1", False), ("b", "t", False), ("c", "2", True)]
    with pytest.raises(LibertyError, match=r"garbled.lib:2:11: unexpected WORD 'b'; expected ';' or the end of the line"):
        parse_text('library (x) {\n  a : "1" b : 2;\n}\n', "garbled.lib")


def test_bus_bit_names_are_words():
    lib = parse_text("library (x) {\n  pin (A_ADDR[9:0]) {\n  }\n  pin(Q[3]) {\n  }\n}\n")
    assert [g.args for g in lib.groups("pin")] == [["A_ADDR[9:0]"], ["Q[3]"]]


def test_a_garbled_bus_name_names_its_line():
    with pytest.raises(LibertyError, match=r"garbled.lib:2:17: unexpected ':' with the value '0\]\)'; expected '\)' or ','"):
        parse_text("library (x) {\n  pin (A_ADDR[9 :0]) {\n  }\n}\n", "garbled.lib")


# ---------------------------------------------------------------- the reader is lark

def test_the_reader_is_one_lark_lalr_parser_built_once_from_the_package_grammar():
    built = parse._parser()
    assert isinstance(built, Lark) and built.options.parser == "lalr"
    assert built.options.lexer is parse._LibertyLexer
    assert parse.GRAMMAR.name == "liberty.lark" and parse.GRAMMAR.parent == Path(parse.__file__).parent
    assert "start: group" in parse.GRAMMAR.read_text()
    parse_text(SMALL)
    assert parse._parser() is built


def test_an_error_names_source_line_and_column():
    with pytest.raises(LibertyError, match=r"^garbled\.lib:3:10: unexpected token ';'; expected '\}' or a word$"):
        parse_text("library (x) {\n  a : 1;\n  b : 2; ;\n}\n", "garbled.lib")
    with pytest.raises(LibertyError, match=r"^garbled\.lib:2:5: unexpected character '\\\\'; expected '\(' or ':'"):
        parse_text("library (x) {\n  a \\ : 1;\n}\n", "garbled.lib")
    with pytest.raises(LibertyError, match=r"^garbled\.lib:2:5: ':' without a value \(found ';'\)"):
        parse_text("library (x) {\n  a : ;\n}\n", "garbled.lib")


def test_arguments_with_and_without_parentheses():
    assert parse_arguments('"0.1, 0.2", "0.3, 0.4"') == (["0.1, 0.2", "0.3, 0.4"], [True, True])
    assert parse_arguments("(1, pf)") == (["1", "pf"], [False, False])
    assert parse_arguments("( A_ADDR[9:0] )") == (["A_ADDR[9:0]"], [False])
    for text in ("", "  ", "()", "/* nothing */"):
        with pytest.raises(LibertyError, match="no value in"):
            parse_arguments(text, "--set x")
    for text in ("1, 2)", "(1", "1 2", "(1) x", "a : 1", "(1,)"):
        with pytest.raises(LibertyError, match=r"^--set x:1:\d+: "):
            parse_arguments(text, "--set x")


# ---------------------------------------------------------------- one-character mutants

MUTANT_TEXTS = {
    "small": SMALL,
    "bus and line end": ("library (x) {\n  cell (m) {\n    area : 32400.0\n    is_macro_cell : true;\n"
                         "    bus (A_ADDR) {\n      pin (A_ADDR[9:0]) {\n        direction : input;\n      }\n"
                         "    }\n  }\n}\n"),
}
MUTANT_CHARACTERS = '(){}:;,"/*\\\n\t [].-_aZ09@µ'
MUTANTS_PER_TEXT = 400


def _mutants(text: str, rng: random.Random) -> list[tuple[str, str]]:
    """Single-character deletions, insertions and replacements at random positions (seeded)."""
    out = []
    for _ in range(MUTANTS_PER_TEXT):
        at, char = rng.randrange(len(text)), rng.choice(MUTANT_CHARACTERS)
        kind = rng.choice(("delete", "insert", "replace"))
        mutant = {"delete": text[:at] + text[at + 1:], "insert": text[:at] + char + text[at:],
                  "replace": text[:at] + char + text[at + 1:]}[kind]
        out.append((f"{kind} {char!r} at {at}", mutant))
    return out


@pytest.mark.parametrize("name", MUTANT_TEXTS)
def test_one_character_mutants_parse_or_give_a_clean_error(name):
    """Every mutant either reads or raises LibertyError naming source, line and column; no other
    exception. Many of them must be refused (a reader that accepts anything fails)."""
    rng = random.Random(13)
    refused = 0
    for what, mutant in _mutants(MUTANT_TEXTS[name], rng):
        try:
            tree = parse_text(mutant, "mutant.lib")
        except LibertyError as err:
            refused += 1
            where = re.match(r"mutant\.lib:(\d+):(\d+): ", str(err))
            assert where is not None, (what, str(err))
            assert 1 <= int(where.group(1)) <= mutant.count("\n") + 1, (what, str(err))
        except Exception as err:  # any other exception is the failure this test looks for
            pytest.fail(f"{what}: {type(err).__name__}: {err}")
        else:
            assert isinstance(tree, Group), what
    assert refused > MUTANTS_PER_TEXT // 4, refused
