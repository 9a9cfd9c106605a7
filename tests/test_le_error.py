import numpy as np
import pytest

from amrova import MeasureError
from amrova.le_error import COLUMNS, match_range, read_csv, write_csv

ERRORS = np.arange(-40, 41, 10.0)
LIMIT = -8.0


def rows(s11):
    return [{"le_error_pct": e, "le_coil_ph": 76.8 * (1 + e / 100), "le_total_ph": 25.3 + 76.8 * (1 + e / 100),
             "s11_max_db": s, "s21_db": 16.7 - 0.02 * e, "nf_db": 1.52 + 0.0003 * e} for e, s in zip(ERRORS, s11)]


def table_text(lines):
    return "\n".join([",".join(COLUMNS), *lines]) + "\n"


def test_round_trip(tmp_path):
    s11 = -25 + 0.5 * np.abs(ERRORS)
    write_csv(tmp_path / "le.csv", rows(s11))
    table = read_csv(tmp_path / "le.csv")
    assert set(table) == set(COLUMNS)
    assert table["le_error_pct"] == pytest.approx(ERRORS)
    assert table["s11_max_db"] == pytest.approx(s11)
    assert table["le_coil_ph"][0] == pytest.approx(46.08)
    assert table["nf_db"][-1] == pytest.approx(1.532)


def test_symmetric_v_crosses_at_34():
    found = match_range(ERRORS, -25 + 0.5 * np.abs(ERRORS), LIMIT)
    assert found.low == pytest.approx(-34) and found.high == pytest.approx(34)
    assert not found.low_open and not found.high_open


@pytest.mark.parametrize("flip", [False, True])
def test_unequal_sides_in_both_orders(flip):
    # steep on one side (crossing at 34 %), shallow on the other (holds past the sweep's end)
    s11 = np.where(ERRORS > 0, -25 + 0.5 * ERRORS, -25 - 0.2 * ERRORS)
    if flip:
        s11 = s11[::-1]
    found = match_range(ERRORS, s11, LIMIT)
    if flip:
        assert found == (pytest.approx(-34), 40.0, False, True)
    else:
        assert found == (-40.0, pytest.approx(34), True, False)


def test_first_failure_ends_the_range():
    # S11 back below the limit at +40 % does not reopen the range past the failure at +30 %
    s11 = np.array([-20, -20, -20, -20, -20, -20, -12, -4, -20.0])
    found = match_range(ERRORS, s11, LIMIT)
    assert found.high == pytest.approx(25)
    assert found.low == -40 and found.low_open


@pytest.mark.parametrize("errors, s11, match", [
    (ERRORS, np.full(ERRORS.size, -5.0), "0 %"),
    (ERRORS + 5, np.full(ERRORS.size, -20.0), "no point at 0"),
    (ERRORS[::-1], np.full(ERRORS.size, -20.0), "increasing"),
    (ERRORS, np.r_[np.full(ERRORS.size - 1, -20.0), np.nan], "NaN"),
    (ERRORS, np.full(ERRORS.size - 1, -20.0), "length"),
])
def test_range_refuses_bad_input(errors, s11, match):
    with pytest.raises(MeasureError, match=match):
        match_range(errors, s11, LIMIT)


GOOD = ["-10,69.1,94.4,-22.1,16.9,1.52", "0,76.8,102.1,-25.0,16.7,1.525", "10,84.5,109.8,-27.8,16.4,1.528"]


@pytest.mark.parametrize("text, match", [
    (None, "missing"),
    ("", "header"),
    (table_text(GOOD).replace("nf_db", "nf"), "header"),
    (table_text(GOOD[:2]), "rows"),
    (table_text([*GOOD[:2], "10,84.5,109.8,-27.8,16.4"]), "fields"),
    (table_text([*GOOD[:2], "10,84.5,109.8,x,16.4,1.528"]), "numeric"),
    (table_text([*GOOD[:2], "10,84.5,109.8,nan,16.4,1.528"]), "NaN"),
    (table_text([GOOD[1], GOOD[0], GOOD[2]]), "increasing"),
])
def test_bad_table_fails(tmp_path, text, match):
    path = tmp_path / "le.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_csv(path)


def test_write_refuses_a_missing_column(tmp_path):
    broken = rows(np.full(ERRORS.size, -20.0))
    del broken[3]["nf_db"]
    with pytest.raises(MeasureError):
        write_csv(tmp_path / "le.csv", broken)
