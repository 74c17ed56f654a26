"""Retiming switch capacitance bench tests"""

import math
import os

import pytest

import buffer_bench
import retime_cfix

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "dac8.limits.toml")
CASES = os.path.join(ROOT, "tests", "cases", "retime")
OMEGA = 2 * math.pi * retime_cfix.HZ


def case(name):
    return os.path.join(CASES, name)


def table(bufin_ff, top_ff, selected, returned=1.0, hz=retime_cfix.HZ):
    """An AC table as wrdata writes it for one run, with what the fixed sources return all on VSS
    and scaled by `returned`.

    With SEL low top_ff is the coupling from BUFIN to the held TOP; with SEL high it is what
    the driven TOP draws."""
    amps = {name: 0j for name in retime_cfix.CURRENTS}
    if selected:
        amps["i(vbufin)"] = -1j * OMEGA * bufin_ff * 1e-15
        amps["i(vtop)"] = -1j * OMEGA * top_ff * 1e-15
        amps["i(vss)"] = 1j * OMEGA * (bufin_ff + top_ff) * returned * 1e-15
    else:
        amps["i(vbufin)"] = -1j * OMEGA * (bufin_ff + top_ff) * 1e-15
        amps["i(vtop)"] = 1j * OMEGA * top_ff * 1e-15
        amps["i(vss)"] = 1j * OMEGA * ((bufin_ff + top_ff) * returned - top_ff) * 1e-15
    return {"frequency": [complex(hz, 0)], **{name: [value] for name, value in amps.items()}}


# Corners

def test_reads_the_locked_corners():
    found = {name: retime_cfix.read_corner(LIMITS, name) for name in ("tt", "slow", "fast")}
    print(found)
    assert found["tt"] == {"process": "tt", "vdd": 3.3, "temp": 27}
    assert found["slow"] == {"process": "ss", "vdd": 3.0, "temp": -40}
    assert found["fast"] == {"process": "ff", "vdd": 3.6, "temp": 125}


@pytest.mark.parametrize("path, name, says", [
    ("corners.toml", "nominal", r"corners.toml: corner: no corner 'nominal' \(there are tt, no_temp"),
    ("corners.toml", "no_temp", r"corners.toml: corner no_temp: temp: missing"),
    ("corners.toml", "word_vdd", r"corners.toml: corner word_vdd: vdd: unparsed value 'high'"),
    ("corners.toml", "no_supply", r"corners.toml: corner no_supply: vdd: 0 V is not a supply"),
    ("not_toml.toml", "tt", r"not_toml.toml: not TOML"),
    ("no_corner.toml", "tt", r"no_corner.toml: corner: no \[\[corner\]\] table"),
    ("missing.toml", "tt", r"missing.toml: cannot read the corners"),
])
def test_bad_corners_fail_with_file_and_key(path, name, says):
    with pytest.raises(buffer_bench.BenchError, match=says) as error:
        retime_cfix.read_corner(case(path), name)
    print(error.value)


# Netlists

def test_committed_schematic_holds_the_cell():
    retime_cfix.check_netlist(os.path.join(ROOT, "cells", "retime_sw", "retime_sw.spice"))


@pytest.mark.parametrize("path, says", [
    ("ports_swapped.spice", r"ports_swapped.spice:2: .subckt retime_sw: ports BUFIN TOP SEL VDD VSS, not TOP BUFIN"),
    ("other_cell.spice", r"other_cell.spice: no .subckt retime_sw"),
    ("missing.spice", r"missing.spice: cannot read the netlist"),
])
def test_netlist_without_the_cell_fails(path, says):
    with pytest.raises(buffer_bench.BenchError, match=says) as error:
        retime_cfix.check_netlist(case(path))
    print(error.value)


def test_kit_without_its_models_fails(tmp_path):
    with pytest.raises(buffer_bench.BenchError, match=r"cornerMOShv.lib: missing from the kit; set PDK_ROOT"):
        retime_cfix.kit_files(str(tmp_path))


# Levels and decks

def test_levels_span_the_buffer_range_with_both_ends():
    found = retime_cfix.levels(3.3)
    low, top = buffer_bench.input_range(3.3)
    print(found)
    assert len(found) == retime_cfix.POINTS
    assert found[0] == pytest.approx(low) and found[-1] == pytest.approx(top)
    assert found[retime_cfix.POINTS // 2] == pytest.approx(1.65)


def test_deck_drives_top_with_bufin_only_when_selected():
    low = retime_cfix.deck_text("h.spice", "n.spice", ["psp.osdi"], 3.3, False, 1.2, "t.txt")
    high = retime_cfix.deck_text("h.spice", "n.spice", ["psp.osdi"], 3.3, True, 1.2, "t.txt")
    assert "VSEL sel 0 0\n" in low and "VTOP top 0 DC 1.2\n" in low
    assert "VSEL sel 0 3.3\n" in high and "VTOP top 0 DC 1.2 AC 1\n" in high
    for text in (low, high):
        assert "VBUFIN bufin 0 DC 1.2 AC 1\n" in text
        assert "XDUT top bufin sel vdd vss retime_sw\n" in text
        assert text.index("pre_osdi psp.osdi") < text.index("ac lin 1")


# Capacitance

def test_open_gate_splits_bufin_into_fixed_and_top():
    found = retime_cfix.capacitances("t.txt", table(0.9, 0.13, False), False)
    assert found["bufin"] == pytest.approx(0.9e-15) and found["to_top"] == pytest.approx(0.13e-15)


def test_closed_gate_gives_bufin_and_top_apart():
    found = retime_cfix.capacitances("t.txt", table(1.4, 1.5, True), True)
    assert found["bufin"] == pytest.approx(1.4e-15) and found["top"] == pytest.approx(1.5e-15)


def test_no_coupling_to_top_passes():
    found = retime_cfix.capacitances("t.txt", table(0.9, 0.0, False), False)
    assert found["to_top"] == pytest.approx(0.0, abs=1e-21)


def test_balance_just_inside_passes_and_just_past_fails():
    for selected in (False, True):
        inside = 1 - 0.99 * retime_cfix.BALANCE
        retime_cfix.capacitances("t.txt", table(1.0, 1.0, selected, inside), selected)
        past = 1 - 1.01 * retime_cfix.BALANCE
        with pytest.raises(buffer_bench.BenchError, match=r"t.txt:2: 2 fF drawn, 1.98 fF returned") as error:
            retime_cfix.capacitances("t.txt", table(1.0, 1.0, selected, past), selected)
        print(error.value)


@pytest.mark.parametrize("rows, selected, says", [
    (table(-0.5, 0.1, False), False, r"bufin: -0.5 fF, not a capacitance"),
    (table(1.0, -0.5, True), True, r"top: -0.5 fF, not a capacitance"),
    (table(1.0, -0.5, False), False, r"to_top: -0.5 fF, not a capacitance"),
    (table(1.0, 0.1, False, hz=1e3), False, r"frequency: 1000 Hz, not 1e\+06 Hz"),
    ({**table(1.0, 0.1, False), "i(vss)": [1e-9]}, False, r"the currents are not complex"),
])
def test_what_is_no_capacitance_fails(rows, selected, says):
    with pytest.raises(buffer_bench.BenchError, match=says) as error:
        retime_cfix.capacitances("t.txt", rows, selected)
    print(error.value)


def test_greatest_is_found_in_either_order():
    assert retime_cfix.greatest([0.86, 0.91, 0.87]) == (0.91, 1)
    assert retime_cfix.greatest([0.91, 0.86, 0.87]) == (0.91, 0)
    assert retime_cfix.greatest([0.86, 0.87, 0.91]) == (0.91, 2)


# Runs

def test_runs_the_schematic_at_tt(tmp_path, capsys):
    netlist = os.path.join(ROOT, "cells", "retime_sw", "retime_sw.spice")
    code = retime_cfix.main([netlist, "--limits", LIMITS, "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 0
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    assert sorted(figures) == ["c_low_bufin_top_ff", "cfix_high_bufin_ff", "cfix_high_top_ff", "cfix_low_bufin_ff"]
    assert all(len(values) == retime_cfix.POINTS for values in figures.values())

    # the schematic has no wiring from BUFIN to TOP, and the gates hold about a femtofarad open
    assert max(figures["c_low_bufin_top_ff"]) < 0.01
    assert all(0.5 < value < 2 for value in figures["cfix_low_bufin_ff"])
    assert all(value > low for value, low in zip(figures["cfix_high_bufin_ff"], figures["cfix_low_bufin_ff"]))


def test_run_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    netlist = os.path.join(ROOT, "cells", "retime_sw", "retime_sw.spice")
    assert retime_cfix.main([netlist, "--limits", LIMITS, "--dir", str(tmp_path)]) == 1
    assert "retime_cfix: environment: PDK_ROOT is not set" in capsys.readouterr().err


def test_garbled_netlist_stops_ngspice_and_fails(tmp_path, capsys):
    netlist = tmp_path / "retime_sw.spice"
    netlist.write_text(".subckt retime_sw TOP BUFIN SEL VDD VSS\nXMN TOP SEL BUFIN VSS no_such_model w=1u l=1u\n"
                       ".ends retime_sw\n")
    assert retime_cfix.main([str(netlist), "--limits", LIMITS, "--dir", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "retime_cfix_low0.log" in err and "SEL low at BUFIN = " in err
