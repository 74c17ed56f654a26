"""gm/ID sweep tests"""

import os
import shutil

import pytest

import sweep
import tables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "gmid")


def case(name):
    return os.path.join(CASES, name)


# Decks

def test_nmos_deck_sweeps_the_gate_at_its_corner():
    text = sweep.deck_text("sg13_hv_nmos", "slow", 0.45, "/kit/cornerMOShv.lib", ["/kit/psp103.osdi"], "sweep.data")
    lines = text.splitlines()
    print(text)
    assert ".lib /kit/cornerMOShv.lib mos_ss" in lines
    assert ".temp -40" in lines
    assert "VD d 0 1.5" in lines
    assert "XM1 d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1" in lines
    assert ".dc VG 0 3 0.01" in lines
    assert "set num_threads=1" in lines
    assert lines.index("pre_osdi /kit/psp103.osdi") < lines.index("run")
    assert "@n.xm1.nsg13_hv_nmos[lp_cgbov]" in text


def test_pmos_deck_sweeps_below_its_grounded_source():
    text = sweep.deck_text("sg13_hv_pmos", "fast", 5, "/kit/cornerMOShv.lib", [], "sweep.data")
    lines = text.splitlines()
    assert ".lib /kit/cornerMOShv.lib mos_ff" in lines
    assert ".temp 125" in lines
    assert "VD d 0 -1.8" in lines
    assert ".dc VG 0 -3.6 -0.01" in lines


def test_small_signal_deck_measures_unity_current_gain():
    text = sweep.ac_deck_text("sg13_hv_pmos", "tt", 1, 0.69, "/kit/cornerMOShv.lib", [])
    lines = text.splitlines()
    assert "VG g 0 dc -0.69 ac 1" in lines
    assert "meas ac ft_h21 when h21=1" in lines
    assert "set num_threads=1" in lines


def test_kit_holds_every_corner_section():
    library, models = sweep.kit_files()
    assert library.endswith("cornerMOShv.lib")
    assert [os.path.basename(path) for path in models] == ["psp103.osdi", "psp103_nqs.osdi"]


def test_kit_without_a_corner_section_fails(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    models.mkdir(parents=True)
    osdi.mkdir(parents=True)
    shutil.copy(case("cornerMOShv_no_ff.lib"), models / "cornerMOShv.lib")
    for name in ("psp103.osdi", "psp103_nqs.osdi"):
        (osdi / name).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sweep.SweepError, match=r"cornerMOShv.lib: mos_ff: no such section"):
        sweep.kit_files()


def test_kit_without_its_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sweep.SweepError, match=r"cornerMOShv.lib: missing from the kit; set PDK_ROOT"):
        sweep.kit_files()


# Sweep data

def test_reads_every_point_of_the_sweep():
    points = sweep.read_data(case("sweep_good.data"), "sg13_hv_nmos", 0.05)
    assert len(points) == 6
    assert points[3]["vg"] == pytest.approx(0.03)
    assert points[3]["cgg"] == pytest.approx(1.18129942e-14)
    assert points[3]["line"] == 5


def test_row_is_normalised_to_the_width():
    point = sweep.read_data(case("sweep_good.data"), "sg13_hv_nmos", 0.05)[0]
    row = sweep.table_row(point, "sweep_good.data")
    cgg = 1.20165531e-14 + 3.92133419e-15 + 3.44127011e-15 + 2.73384589e-16
    assert row["id_w"] == pytest.approx(6.44695053e-15)
    assert row["gm_id"] == pytest.approx(1.71042789e-12 / 6.44695053e-14)
    assert row["cgg_w"] == pytest.approx(1e15 * cgg / 10)
    assert row["ft"] == pytest.approx(1.71042789e-12 / (2 * 3.141592653589793 * cgg))
    assert row["cgd_w"] == pytest.approx(1e15 * (-6.70275369e-17 + 3.44127011e-15) / 10)


def test_row_without_current_fails():
    point = sweep.read_data(case("sweep_good.data"), "sg13_hv_nmos", 0.05)[2]
    point["ids"] = 0.0
    with pytest.raises(sweep.SweepError, match=r"sweep_good.data:4: ids: 0, not positive"):
        sweep.table_row(point, "sweep_good.data")


@pytest.mark.parametrize("name, stop, message", [
    ("sweep_short.data", 0.05, r"sweep_short.data: row: 5 sweep points, expected 6 from 0 to 0.05 V"),
    ("sweep_good.data", 0.06, r"sweep_good.data: row: 6 sweep points, expected 7 from 0 to 0.06 V"),
    ("sweep_garbled.data", 0.05, r"sweep_garbled.data:5: cgg: unreadable value '1.181x9942e-14'"),
    ("sweep_no_gm.data", 0.05, r"sweep_no_gm.data:1: @n.xm1.nsg13_hv_nmos\[gm\]: header names"),
])
def test_broken_sweep_data_fails_with_file_line_and_key(name, stop, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_data(case(name), "sg13_hv_nmos", stop)


def test_data_of_another_device_fails():
    with pytest.raises(sweep.SweepError, match=r"sweep_good.data:1: @n.xm1.nsg13_hv_pmos\[ids\]: header names"):
        sweep.read_data(case("sweep_good.data"), "sg13_hv_pmos", 0.05)


def test_pmos_data_with_positive_gate_fails(tmp_path):
    path = tmp_path / "pmos.data"
    with open(case("sweep_good.data")) as handle:
        path.write_text(handle.read().replace("sg13_hv_nmos", "sg13_hv_pmos"))
    with pytest.raises(sweep.SweepError, match=r"pmos.data:3: vg: 0.01 V, expected -0.01 V"):
        sweep.read_data(str(path), "sg13_hv_pmos", 0.05)


def test_error_in_the_log_is_found_with_its_line():
    assert sweep.first_error(case("sweep_error.out")) == (7, "Error: unknown subckt: xm1 d g 0 0 sg13_hv_nmosx w=10u l=1u ng=1")


# Tables

def test_written_table_reads_back(tmp_path):
    points = sweep.read_data(case("sweep_good.data"), "sg13_hv_nmos", 0.05)
    rows = [sweep.table_row(point, "sweep_good.data") for point in points]
    path = str(tmp_path / "table.txt")
    sweep.write_table(path, sweep.table_text("sg13_hv_nmos", "tt", 1, rows))
    table = tables.read(path)
    with open(path) as handle:
        assert handle.readline().rstrip("\n") == tables.GENERATED
    assert table.meta == {"device": "sg13_hv_nmos", "polarity": "n", "corner": "tt", "section": "mos_tt",
                          "vdd": 3.3, "vds": 1.65, "vsb": 0.0, "temp": 27.0, "l": 1.0, "w": 10.0, "ng": 1.0}
    assert table.columns["gm_id"][5] == pytest.approx(rows[5]["gm_id"], rel=1e-4)
    assert not os.path.exists(path + ".partial")


# Small-signal run

def test_small_signal_measures_are_read():
    values = sweep.read_measures(case("small_signal.out"), ("ft_h21", "gm_ac", "cgg_ac"))
    assert values == {"ft_h21": 4.037361e8, "gm_ac": 7.283171e-5, "cgg_ac": 3.044987e-14}


@pytest.mark.parametrize("name, message", [
    ("small_signal_failed.out", r"small_signal_failed.out: ft_h21: not measured"),
    ("small_signal_garbled.out", r"small_signal_garbled.out:13: gm_ac: unreadable value '7.28x171e-05'"),
])
def test_broken_small_signal_log_fails(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_measures(case(name), ("ft_h21", "gm_ac", "cgg_ac"))


def test_failed_measure_is_an_error_of_the_run():
    assert sweep.first_error(case("small_signal_failed.out")) == (13, "Error: measure  ft_h21  when(WHEN) : out of interval")
