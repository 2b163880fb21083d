"""tests/conftest.py makes pytest.approx relative only: a femtofarad-scale or picosecond-scale value
no longer equals another within pytest's default absolute tolerance of 1e-12."""
import pytest


def test_approx_tells_apart_two_capacitances_of_tens_of_femtofarads():
    assert 4e-14 != pytest.approx(9e-14)
    assert 4e-14 != pytest.approx(9e-14, rel=1e-6)
    assert 9e-14 * (1 + 1e-7) == pytest.approx(9e-14)


def test_approx_tells_apart_two_delays_a_tenth_of_a_picosecond_apart():
    assert 1.0e-12 != pytest.approx(1.1e-12)


def test_an_absolute_tolerance_stays_where_a_test_gives_one():
    assert 1e-13 == pytest.approx(0.0, abs=1e-12)
    assert 1e-13 != pytest.approx(0.0)
