"""Weak-inversion check tests"""

import os
import shutil

import pytest

import check_theory
import tables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "gmid")


def case(name):
    return os.path.join(CASES, name)


def run(capsys, *paths):
    code = check_theory.main(list(paths))
    out = capsys.readouterr().out
    print(out)
    return code, out


# Limits

@pytest.mark.parametrize("name, error_pct", [("plateau_4.9_above.txt", 4.9), ("plateau_4.9_below.txt", -4.9)])
def test_plateau_just_inside_the_limit_passes(capsys, name, error_pct):
    result = check_theory.check_table(tables.read(case(name)))
    assert result.n == pytest.approx(1.3, rel=1e-5)
    assert result.error_pct == pytest.approx(error_pct, abs=0.01)
    assert check_theory.passes(result)
    code, out = run(capsys, case(name))
    assert code == 0
    assert "theory: PASS, 1 tables" in out


@pytest.mark.parametrize("name, error_pct", [("plateau_5.1_above.txt", 5.1), ("plateau_5.1_below.txt", -5.1)])
def test_plateau_just_past_the_limit_fails(capsys, name, error_pct):
    result = check_theory.check_table(tables.read(case(name)))
    assert result.error_pct == pytest.approx(error_pct, abs=0.01)
    assert not check_theory.passes(result)
    code, out = run(capsys, case(name))
    assert code == 1
    assert f"{name}:14: gm_id: plateau" in out
    assert f"is {error_pct:+.2f} % off 1/(n kT/q)" in out
    assert "theory: FAIL, 1 of 1 tables" in out


def test_exact_case_gives_the_n_put_in():
    result = check_theory.check_table(tables.read(case("exact.txt")))
    print(check_theory.describe(result))
    assert result.n == pytest.approx(1.3, rel=1e-5)
    assert result.error_pct == pytest.approx(0, abs=1e-3)


# Picks

@pytest.mark.parametrize("values, index", [([20.0, 21.0], 1), ([21.0, 20.0], 0), ([21.0, 21.0], 0)])
def test_peak_takes_the_larger_value_in_either_order(values, index):
    assert check_theory.peak(values) == index


@pytest.mark.parametrize("errors", [[3.0, -4.0], [-4.0, 3.0]])
def test_worst_takes_the_larger_error_either_way_in_either_order(errors):
    table = tables.read(case("exact.txt"))
    results = [check_theory.check_table(table)._replace(error_pct=error) for error in errors]
    assert check_theory.worst(results).error_pct == -4.0


# Committed tables

def test_committed_tables_pass(capsys):
    code, out = run(capsys, tables.TABLES)
    assert code == 0
    assert out.count(": pass\n") == len(tables.DEVICES) * len(tables.CORNERS) * len(tables.LENGTHS_UM)
    assert "theory: PASS, 36 tables" in out


# Broken inputs

def test_missing_table_fails(capsys, tmp_path):
    shutil.copy(case("exact.txt"), tables.table_path("sg13_hv_nmos", "tt", 1, str(tmp_path)))
    code, out = run(capsys, str(tmp_path))
    assert code == 1
    assert "sg13_hv_nmos_tt_l0.45.txt: table: missing; make gmid writes the tables: FAIL" in out
    assert "theory: FAIL, 35 of 36 tables" in out


@pytest.mark.parametrize("name, message", [
    ("garbled_number.txt", "garbled_number.txt:54: id_w: unreadable value '2.3x-9': FAIL"),
    ("missing_column.txt", "missing_column.txt:13: cgg_w: no such column in the header: FAIL"),
    ("short_row.txt", "short_row.txt:64: row: 7 values, the header names 8: FAIL"),
    ("no_temp.txt", "no_temp.txt: temp: no '# temp' line: FAIL"),
    ("starts_late.txt", "starts_late.txt:14: id_w: the sweep starts at 1.16e-09 A/um, above the fit's lower end"),
])
def test_broken_table_fails_with_file_line_and_key(capsys, name, message):
    code, out = run(capsys, case(name))
    assert code == 1
    assert message in out


def test_broken_table_does_not_hide_a_good_one(capsys):
    code, out = run(capsys, case("garbled_number.txt"), case("exact.txt"))
    assert code == 1
    assert ": pass\n" in out
    assert "theory: FAIL, 1 of 2 tables" in out
