"""gm/ID table reader tests"""

import math
import os
import shutil

import pytest

import tables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "gmid")
SLOPE = 1 / (1.3 * 1.380649e-23 * 300.15 / 1.602176634e-19)


def case(name):
    return os.path.join(CASES, name)


def folder_with(tmp_path, name, as_length=1):
    """A table folder that holds one case as the tt table of sg13_hv_nmos at one length."""
    shutil.copy(case(name), tables.table_path("sg13_hv_nmos", "tt", as_length, str(tmp_path)))
    return str(tmp_path)


# Committed tables

def test_every_committed_table_is_generated_and_small():
    for device in tables.DEVICES:
        for corner in tables.CORNERS:
            for l_um in tables.LENGTHS_UM:
                path = tables.table_path(device, corner, l_um)
                with open(path) as handle:
                    assert handle.readline().rstrip("\n") == tables.GENERATED, path
                size = os.path.getsize(path)
                assert size < 40960, f"{path}: {size} bytes"
                table = tables.read(path)
                assert (table.meta["device"], table.meta["corner"], table.meta["l"]) == (device, corner, l_um)
    print(f"{len(tables.DEVICES) * len(tables.CORNERS) * len(tables.LENGTHS_UM)} tables read")


def test_inverse_lookup_returns_to_its_gm_id():
    for device in tables.DEVICES:
        vgs = tables.lookup(device, "tt", 1, "vgs", gm_id=15)
        back = tables.lookup(device, "tt", 1, "gm_id", vgs=vgs)
        print(f"{device} tt l 1 um: gm/ID 15 /V at vgs {vgs:.4f} V, back to {back:.4f} /V")
        assert back == pytest.approx(15, rel=2e-3)


def test_gm_id_is_searched_above_the_plateau():
    # nmos at tt rises from about 26.5 /V at vgs 0 to its plateau, so 27 /V is met twice
    table = tables.load_for("sg13_hv_nmos", "tt", 1)
    top = tables.branch_start(table, "gm_id")
    vgs = tables.lookup("sg13_hv_nmos", "tt", 1, "vgs", gm_id=27)
    print(f"plateau at vgs {table.columns['vgs'][top]:.2f} V, gm/ID 27 /V at vgs {vgs:.4f} V")
    assert table.columns["gm_id"][0] < 27
    assert vgs > table.columns["vgs"][top]


def test_length_between_tables_lies_between_them():
    short = tables.lookup("sg13_hv_nmos", "tt", 1, "id_w", gm_id=15)
    long = tables.lookup("sg13_hv_nmos", "tt", 2, "id_w", gm_id=15)
    between = tables.lookup("sg13_hv_nmos", "tt", 1.5, "id_w", gm_id=15)
    print(f"id_w at gm/ID 15 /V: {short:.4g}, {between:.4g}, {long:.4g} A/um at l 1, 1.5, 2 um")
    assert min(short, long) < between < max(short, long)


@pytest.mark.parametrize("l_um", [0.45, 5.0])
def test_lengths_at_the_ends_of_the_tables_pass(l_um):
    assert tables.lookup("sg13_hv_pmos", "slow", l_um, "ft", gm_id=15) > 0


@pytest.mark.parametrize("l_um", [0.449, 5.01])
def test_length_just_outside_the_tables_fails(l_um):
    with pytest.raises(tables.TableError, match=rf"sg13_hv_pmos_slow_l\*\.txt: l: {l_um:g} um is outside the tables' 0.45 to 5 um"):
        tables.lookup("sg13_hv_pmos", "slow", l_um, "ft", gm_id=15)


# Synthetic table

def test_reads_every_column_of_a_case():
    table = tables.read(case("exact.txt"))
    assert len(table) == 121
    assert table.meta["temp"] == 27
    assert list(table.columns) == list(tables.COLUMNS)
    assert table.where(0) == 14


def test_lookup_between_rows_blends_on_the_right_scale(tmp_path):
    folder = folder_with(tmp_path, "exact.txt")
    id_w = tables.lookup("sg13_hv_nmos", "tt", 1, "id_w", folder=folder, vgs=0.305)
    exact = 1e-7 * math.exp((0.305 - 0.6) * SLOPE)
    print(f"id_w at vgs 0.305 V: {id_w:.6g} A/um against {exact:.6g} A/um")
    assert id_w == pytest.approx(exact, rel=1e-5)
    vgs = tables.lookup("sg13_hv_nmos", "tt", 1, "vgs", folder=folder, id_w=exact)
    assert vgs == pytest.approx(0.305, abs=1e-6)


def test_gm_id_just_below_the_plateau_passes(tmp_path):
    folder = folder_with(tmp_path, "exact.txt")
    vgs = tables.lookup("sg13_hv_nmos", "tt", 1, "vgs", folder=folder, gm_id=SLOPE * 0.999)
    assert 0.6 < vgs < 0.61


def test_gm_id_above_the_plateau_fails_with_its_line(tmp_path):
    folder = folder_with(tmp_path, "exact.txt")
    with pytest.raises(tables.TableError, match=r"sg13_hv_nmos_tt_l1.txt:14: gm_id: 29.8 1/V is above the largest value in the table, 29.74"):
        tables.lookup("sg13_hv_nmos", "tt", 1, "id_w", folder=folder, gm_id=29.8)


def test_gm_id_below_the_table_fails_with_its_line(tmp_path):
    folder = folder_with(tmp_path, "exact.txt")
    with pytest.raises(tables.TableError, match=r"sg13_hv_nmos_tt_l1.txt:134: gm_id: 2 1/V is below the smallest value"):
        tables.lookup("sg13_hv_nmos", "tt", 1, "id_w", folder=folder, gm_id=2)


def test_two_given_values_fail(tmp_path):
    folder = folder_with(tmp_path, "exact.txt")
    with pytest.raises(tables.TableError, match=r"id_w: give exactly one of vgs, id_w, gm_id, not 2"):
        tables.lookup("sg13_hv_nmos", "tt", 1, "id_w", folder=folder, gm_id=20, vgs=0.5)


def test_unknown_key_fails_with_the_header_line(tmp_path):
    folder = folder_with(tmp_path, "exact.txt")
    with pytest.raises(tables.TableError, match=r"sg13_hv_nmos_tt_l1.txt:13: gmb_id: no such column in the header"):
        tables.lookup("sg13_hv_nmos", "tt", 1, "gmb_id", folder=folder, gm_id=20)


# Broken tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match=r"sg13_hv_nmos_tt_l1.txt: table: missing; make gmid writes the tables"):
        tables.lookup("sg13_hv_nmos", "tt", 1, "id_w", folder=str(tmp_path), gm_id=20)


def test_missing_neighbour_of_a_length_between_tables_fails(tmp_path):
    folder = folder_with(tmp_path, "exact.txt")
    with pytest.raises(tables.TableError, match=r"sg13_hv_nmos_tt_l2.txt: table: missing"):
        tables.lookup("sg13_hv_nmos", "tt", 1.5, "id_w", folder=folder, gm_id=20)


def test_table_of_another_length_fails(tmp_path):
    folder = folder_with(tmp_path, "exact.txt", as_length=2)
    with pytest.raises(tables.TableError, match=r"sg13_hv_nmos_tt_l2.txt: l: the file holds 1 um, its name says 2 um"):
        tables.lookup("sg13_hv_nmos", "tt", 2, "id_w", folder=folder, gm_id=20)


@pytest.mark.parametrize("name, message", [
    ("garbled_number.txt", r"garbled_number.txt:54: id_w: unreadable value '2.3x-9'"),
    ("missing_column.txt", r"missing_column.txt:13: cgg_w: no such column in the header"),
    ("short_row.txt", r"short_row.txt:64: row: 7 values, the header names 8"),
    ("no_temp.txt", r"no_temp.txt: temp: no '# temp' line"),
    ("sweep_good.data", r"sweep_good.data:1: v-sweep: header field is not name\[unit\]"),
])
def test_broken_table_fails_with_file_line_and_key(name, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read(case(name))


def test_command_line_prints_the_value(capsys):
    assert tables.main(["sg13_hv_nmos", "tt", "1", "id_w", "--gm-id", "20"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.startswith("sg13_hv_nmos tt l 1 um, gm_id 20 1/V: id_w ")


def test_command_line_fails_on_a_gm_id_the_table_cannot_give(capsys):
    assert tables.main(["sg13_hv_pmos", "fast", "1", "id_w", "--gm-id", "25"]) == 1
    assert "sg13_hv_pmos_fast_l1.txt:" in capsys.readouterr().err
