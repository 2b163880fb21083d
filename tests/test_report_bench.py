"""The report's reading-speed section: the benchmark's own page when `make bench` ran, else a
plain line saying it did not; and the title's list of the written cells."""
import pytest

from pisublib.report import ReportError, bench_section, cells_in_words


def test_without_a_benchmark_run_the_report_says_so(tmp_path):
    section = bench_section(tmp_path)
    assert "`make bench` was not run for this build" in section["text"]


def test_the_benchmark_page_is_given_with_its_run(tmp_path):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "bench.md").write_text(
        "# Liberty reading benchmark, 2026-12-17T20:36:33Z, commit abc1234\n\n| corner | MB |\n- ratio 3.26\n")
    section = bench_section(tmp_path)
    assert section["title"] == "Liberty reading speed (Liberty reading benchmark, 2026-12-17T20:36:33Z, commit abc1234)"
    assert section["text"].startswith("| corner | MB |") and "ratio 3.26" in section["text"]


@pytest.mark.parametrize("libraries, words", [
    ([{"cells": ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]},
      {"cells": ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]}],
     "sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1"),
    ([{"cells": ["sg13g2_inv_1", "sg13g2_nand2_1"]}, {"cells": ["sg13g2_inv_1", "sg13g2_nor2_1"]}],
     "sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1"),
    ([{"cells": ["sg13g2_inv_1", "sg13g2_nand2_1"]}], "sg13g2_inv_1 and sg13g2_nand2_1"),
    ([{"cells": ["sg13g2_nor2_1"]}, {"cells": []}], "sg13g2_nor2_1"),
])
def test_the_title_names_every_written_cell_once_in_library_order(libraries, words):
    assert cells_in_words(libraries) == words


def test_no_written_cell_is_an_error():
    with pytest.raises(ReportError, match="no cell"):
        cells_in_words([{"cells": []}, {"cells": []}])
