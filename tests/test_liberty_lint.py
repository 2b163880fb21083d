"""lint: each rule reports its garbled case (one item garbled, the rest clean); clean input gives []."""
from pathlib import Path

import pytest

from pisublib.kit.paths import shipped_liberty
from pisublib.liberty.lint import lint
from pisublib.liberty.parse import parse_text
from pisublib.liberty.reader import read_library

CLEAN = (Path(__file__).parent / "cases" / "liberty_lint_clean.lib").read_text()


def _lint(text):
    return lint(parse_text(text, "case.lib"), source="case.lib")


def _garbled(old, new, count=1):
    assert CLEAN.count(old) >= count, old
    return CLEAN.replace(old, new, count)


def test_clean_case_gives_nothing():
    assert _lint(CLEAN) == []


@pytest.mark.parametrize("old, new, words", [
    # timing_sense
    ("        timing_sense : negative_unate;\n        timing_type : combinational;\n",
     "        timing_type : combinational;\n", ["case.lib:36: ", "(combinational) has no timing_sense"]),
    ("        related_pin : \"B\";\n        timing_sense : negative_unate;\n",
     "        related_pin : \"B\";\n", ["(combinational) has no timing_sense"]),   # no timing_type: default
    ("        timing_sense : non_unate;\n", "", ["(rising_edge) has no timing_sense"]),
    ("timing_sense : negative_unate;", "timing_sense : negative;", ["'negative' is not one of"]),
    ("timing_sense : non_unate;", "timing_sense : positive_unat;", ["'positive_unat'"]),
    # voltage
    ("    voltage : 1.20;\n", "    voltage : 1.08;\n", ["operating_conditions(case_op)",
                                                       "voltage 1.08 differs from nom_voltage 1.2"]),
    ("  nom_voltage : 1.2;\n", "  nom_voltage : 1.3;\n", ["differs from nom_voltage 1.3"]),
    # shape
    ('            "4, 5, 6" \\\n', '            "4, 5" \\\n', ["values are 2 rows of [3, 2]", "2 x 3"]),
    ('values ("1, 2, 3", "4, 5, 6");', 'values ("1, 2, 3");', ["values are 1 rows", "2 x 3"]),
    ('values ("0.1, 0.2");', 'values ("0.1, 0.2, 0.3");', ["index sizes want 2"]),
    ('          index_2 ("0.001, 0.01, 0.1");\n', '          index_2 ("0.001, 0.01");\n',
     ["index_2 has 2 points, template delay_2x3 has 3", "values are 2 rows of [3, 3]"]),
    # index
    ('          index_1 ("0.01, 0.5");\n', '          index_1 ("0.5, 0.01");\n',
     ["index [0.5, 0.01] is not strictly increasing"]),
    ('    index_2 ("0.001, 0.01, 0.1");\n  }\n', '    index_2 ("0.001, 0.01, 0.01");\n  }\n',
     ["lu_table_template(delay_2x3)/index_2", "not strictly increasing"]),
    # function
    ('function : "!(A*B)";', 'function : "!(A*C)";', ["cell(case_nand2)/pin(Y)", "names C, not a pin"]),
    ('function : "IQ";', 'function : "IQX";', ["cell(case_dff)/pin(Q)", "names IQX"]),
])
def test_each_rule_reports_its_garbled_case(old, new, words):
    problems = _lint(_garbled(old, new))
    assert len(problems) == (2 if "index_2 has 2 points" in words[0] else 1), problems
    joined = "\n".join(problems)
    assert all(p.startswith("case.lib:") for p in problems), joined
    for word in words:
        assert word in joined, joined


def test_constraint_timing_without_sense_is_not_reported():
    assert "timing_type : setup_rising;" in CLEAN and CLEAN.count("timing_sense") == 3
    assert _lint(CLEAN) == []


def test_voltage_compared_as_number():
    assert _lint(_garbled("    voltage : 1.20;\n", "    voltage : 1.2000000;\n")) == []


def test_lint_accepts_library_and_path():
    path = Path(__file__).parent / "cases" / "liberty_lint_clean.lib"
    assert lint(path) == []
    assert lint(read_library(path)) == []


def test_shipped_typical_corner_is_clean():
    assert lint(shipped_liberty("typ_1p20V_25C")) == []


def test_one_garbled_arc_in_shipped_corner_is_the_only_problem(tmp_path):
    text = shipped_liberty("typ_1p20V_25C").read_text()
    at = text.index("timing_sense : negative_unate;", text.index("cell (sg13g2_nand2_1)"))
    line = text.count("\n", 0, at) + 1
    path = tmp_path / "garbled.lib"
    path.write_text(text[:at] + "timing_sense : negativ_unate;" + text[at + len("timing_sense : negative_unate;"):])
    problems = lint(path)
    assert problems == [f"{path}:{line}: sg13g2_stdcell_typ_1p20V_25C/cell(sg13g2_nand2_1)/pin(Y)/timing(): "
                        f"timing_sense 'negativ_unate' is not one of positive_unate, negative_unate, non_unate"
                        .replace("sg13g2_stdcell_typ_1p20V_25C/", "library(sg13g2_stdcell_typ_1p20V_25C)/")]
