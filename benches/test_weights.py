"""Weights bench tests"""

import os

import pytest

import linearity
import weights

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases", "weights")
KIT = os.path.join(CASES, "kit", "cornerCAP.lib")
NAMES = ["va_c0", "va_c1", "vb_c0", "vb_c1"]


def case(name):
    return os.path.join(CASES, name)


def couplings_of(name, bits=2):
    caps, units, size, ports = weights.read_netlist(case(name))
    return weights.top_couplings(case(name), caps, units, bits), size


# Extracted netlist

def test_couplings_per_unit_from_pieces_in_any_case():
    couplings, size = couplings_of("half.spice")
    per_unit = couplings["per_unit"]
    print("couplings per unit (fF):", {group: round(1e15 * value, 6) for group, value in per_unit.items()})
    assert per_unit["B0"] == pytest.approx(0.55e-15, rel=1e-12)
    assert per_unit["B1"] == pytest.approx(0.5e-15, rel=1e-12)
    assert per_unit["BOFF"] == pytest.approx(0.15e-15, rel=1e-12)
    assert size == pytest.approx((3e-6, 3e-6))


def test_top_totals_skip_top_to_top_and_read_continuations():
    couplings, size = couplings_of("half.spice")
    assert couplings["top"] == pytest.approx(4.36e-15, rel=1e-12)
    assert couplings["code"] == pytest.approx(1.55e-15, rel=1e-12)
    assert couplings["top_units"] == 6


def test_bit_with_wrong_unit_count_warns_and_counts_its_units(capsys):
    couplings, _ = couplings_of("half_b1_three_units.spice")
    assert "half_b1_three_units.spice: B1: 3 cap_cmim units between TOP and B1, expected 2" in capsys.readouterr().err
    assert couplings["code_units"] == 4


def test_missing_top_fails():
    with pytest.raises(weights.BenchError, match=r"half_no_top.spice: TOP: no cap_cmim unit"):
        couplings_of("half_no_top.spice")


def test_garbled_capacitance_fails_with_its_line():
    with pytest.raises(weights.BenchError, match=r"half_garbled_cap.spice:17: Cw4: unparsed capacitance '3e-1x6'"):
        couplings_of("half_garbled_cap.spice")


def test_compensation_is_no_unit_and_follows_top():
    couplings, size = couplings_of("half_comp.spice")
    per_unit = couplings["per_unit"]
    print("couplings with COMP following TOP (fF):", {group: round(1e15 * value, 6) for group, value in per_unit.items()})

    # the 3.2 um MIM between TOP and COMP is neither a unit nor a size of theirs
    assert size == pytest.approx((3e-6, 3e-6))
    assert (couplings["top_units"], couplings["comp_units"]) == (6, 1)

    # TOP to COMP and COMP to the other nets drop out of TOP's coupling, and are kept apart
    assert per_unit["B0"] == pytest.approx(0.4e-15, rel=1e-12)
    assert couplings["top"] == pytest.approx(3.8e-15, rel=1e-12)
    assert couplings["top_comp"] == pytest.approx(0.8e-15, rel=1e-12)
    assert couplings["comp_other"] == pytest.approx(0.3e-15, rel=1e-12)


def test_units_of_two_sizes_on_top_fail():
    with pytest.raises(weights.BenchError, match=r"half_two_sizes.spice: cap_cmim units on TOP differ in size: "
                                                 r"w=3e-06 l=3e-06 \(line 3\), w=3.2e-06 l=3e-06 \(line 4\)"):
        weights.read_netlist(case("half_two_sizes.spice"))


def test_ports_are_read_in_order():
    assert weights.read_netlist(case("half_comp.spice"))[3] == ["TOP", "COMP", "D[0]", "D[1]", "RST", "VDD", "VSS"]
    assert weights.read_netlist(case("half.spice"))[3] == ["TOP", "D[0]", "D[1]", "RST", "VDD", "VSS"]


def test_missing_subckt_fails():
    with pytest.raises(weights.BenchError, match=r"measures.out: .subckt cdac_half: not found"):
        weights.read_netlist(case("measures.out"))


def test_missing_netlist_fails():
    with pytest.raises(weights.BenchError, match=r"absent.spice: cannot read"):
        weights.read_netlist(case("absent.spice"))


# Deck

def pwl_value(points, time):
    """Value of PWL points at a time."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_each_state_resets_with_zero_code_and_measures_after_the_edges():
    reset = weights.reset_points(len(weights.CODES), 3.3)
    data = [weights.pwl_points([(code >> k) & 1 for code in weights.CODES], 3.3) for k in range(8)]
    for index, code in enumerate(weights.CODES):
        start = weights.state_start(index)
        print(f"state {index}: code {code}, window {weights.window(index)}")
        for time in (start + weights.EDGE_S + 1e-9, start + weights.RESET_S - 1e-9):
            assert pwl_value(reset, time) == 3.3
            assert all(pwl_value(points, time) == 0 for points in data)
        for time in weights.window(index):
            assert pwl_value(reset, time) == 0
            assert [round(pwl_value(points, time) / 3.3) for points in data] == [(code >> k) & 1 for k in range(8)]
        assert weights.window(index)[0] > start + weights.RESET_S + weights.EDGE_S
        assert weights.window(index)[1] < weights.state_start(index + 1)


PORTS = ["TOP"] + [f"D[{k}]" for k in range(8)] + ["RST", "VDD", "VSS"]


def test_deck_includes_and_measures_both_halves():
    text = weights.deck_text("/run/header.spice", "/run/cells.spice", 3.3, PORTS)
    lines = text.splitlines()
    assert lines[0] == "cdac_half weights: generated by benches/weights.py"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "VDD vdd 0 3.3" in lines
    assert "XA top_a d0 d1 d2 d3 d4 d5 d6 d7 rst vdd 0 cdac_half" in lines
    assert "XB top_b d0 d1 d2 d3 d4 d5 d6 d7 rst vdd 0 cdac_half" in lines
    assert sum(line.startswith(".meas tran v") for line in lines) == 20
    assert ".options klu method=gear" in lines and "set num_threads=1" in lines


def test_comp_follows_each_top_plate():
    ports = PORTS[:1] + ["COMP"] + PORTS[1:]
    lines = weights.deck_text("/run/header.spice", "/run/cells.spice", 3.3, ports).splitlines()
    assert "XA top_a comp_a d0 d1 d2 d3 d4 d5 d6 d7 rst vdd 0 cdac_half" in lines
    assert "XB top_b comp_b d0 d1 d2 d3 d4 d5 d6 d7 rst vdd 0 cdac_half" in lines
    assert "ECOMPA comp_a 0 top_a 0 1" in lines and "ECOMPB comp_b 0 top_b 0 1" in lines
    lines = weights.deck_text("/run/header.spice", "/run/cells.spice", 3.3, PORTS).splitlines()
    assert not any(line.startswith("ECOMP") for line in lines)


@pytest.mark.parametrize("ports, message", [
    (PORTS + ["OUT"], "port OUT is not one that the bench drives"),
    (PORTS[:-1] + ["D[8]", "VSS"], r"port D\[8\] is not one that the bench drives"),
    ([port for port in PORTS if port != "RST"], "no port RST"),
    (PORTS[1:], "no port TOP"),
])
def test_ports_the_bench_cannot_drive_fail(ports, message):
    with pytest.raises(weights.BenchError, match=r"/run/cells.spice: .subckt cdac_half: " + message):
        weights.deck_text("/run/header.spice", "/run/cells.spice", 3.3, ports)


def test_ngspice_error_fails_with_the_log_line(tmp_path):
    deck = tmp_path / "unknown_cell.sp"
    deck.write_text(open(case("unknown_cell.sp")).read())
    with pytest.raises(weights.BenchError, match=r"unknown_cell.log:1: ngspice exited with 1: Error: unknown subckt"):
        weights.run_ngspice(str(deck), str(tmp_path / "unknown_cell.log"))


# Weights

def made_up_volts(short_bit=None):
    """Top plates of a half with V(0) = 0.5 V and an LSB of 1/128 V; short_bit is one LSB short."""
    lsb = 1 / 128
    volts = {0: 0.5, 255: 0.5 + 255 * lsb}
    for k in range(8):
        volts[1 << k] = 0.5 + ((1 << k) - (k == short_bit)) * lsb
    return volts


def test_weights_of_a_bit_one_lsb_short():
    result = weights.half_weights(made_up_volts(short_bit=7), vdd=3.0)
    print("weights:", result)
    assert result["lsb_v"] == 1 / 128
    assert result["w"] == [1, 2, 4, 8, 16, 32, 64, 127]
    assert result["offset"] == 64
    assert result["superposition"] == -1
    assert result["parasitic"] == 384 - 254 - 64


def test_weights_of_an_ideal_half():
    result = weights.half_weights(made_up_volts(), vdd=3.0)
    assert result["w"] == [1 << k for k in range(8)]
    assert result["superposition"] == 0
    assert result["parasitic"] == 384 - 255 - 64


def test_non_positive_lsb_fails():
    volts = made_up_volts()
    volts[255] = volts[0]
    with pytest.raises(weights.BenchError, match="LSB is 0 V, not positive"):
        weights.half_weights(volts, vdd=3.0)


def test_weights_file_reads_back_in_the_loop(tmp_path):
    half = weights.half_weights(made_up_volts(short_bit=7), vdd=3.0)
    path = tmp_path / "weights.txt"
    weights.write_weights(path, "tt", "1", 3.0, {"A": half, "B": half})
    text = path.read_text()
    print(text)
    assert text.splitlines()[0] == "# cdac_half weights: written by benches/weights.py, corner tt, seed 1"
    read = linearity.read_weights(path)
    assert read.halves["A"].weights[7] == pytest.approx(127.0)
    assert read.halves["B"].superposition == pytest.approx(-1.0)
    weights.write_weights(path, "slow", "", 3.0, {"A": half, "B": half})
    assert "no mismatch" in path.read_text().splitlines()[0]


# Kit unit capacitor

def test_unit_of_each_section():
    typical = weights.unit_capacitance(KIT, "cap_typ", 3.0, 3.0, 27.0)
    worst = weights.unit_capacitance(KIT, "cap_wcs", 3.0, 3.0, 27.0)
    print(f"C_u typ {1e15 * typical:.4f} fF, wcs {1e15 * worst:.4f} fF")
    assert typical == pytest.approx(1.5e-15 * 9 + 40e-18 * 12, rel=1e-12)
    assert worst == pytest.approx(1.1 * 1.5e-15 * 9 + 40e-18 * 12, rel=1e-12)


def test_unit_follows_temperature():
    hot = weights.unit_capacitance(KIT, "CAP_TYP", 3.0, 3.0, 127.0)
    assert hot == pytest.approx(1.1 * (1.5e-15 * 9 + 40e-18 * 12), rel=1e-12)


def test_missing_section_fails():
    with pytest.raises(weights.BenchError, match=r"cornerCAP.lib: cap_bcs: no such section"):
        weights.unit_capacitance(KIT, "cap_bcs", 3.0, 3.0, 27.0)


def test_unreadable_parameter_fails_with_its_line():
    with pytest.raises(weights.BenchError, match=r"cornerCAP.lib:17: cap_carea: unreadable value '1.5E-15\*x2'"):
        weights.unit_capacitance(KIT, "cap_bad", 3.0, 3.0, 27.0)


def test_header_selects_the_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib /opt/pdk/cornerMOShv.lib mos_tt\n.lib {KIT} cap_typ\n.temp 27\n")
    assert weights.capacitor_section(str(header)) == (KIT, "cap_typ")


def test_header_without_capacitor_corner_fails():
    with pytest.raises(weights.BenchError, match=r"header_no_cap.spice: .lib cornerCAP.lib: no capacitor corner"):
        weights.capacitor_section(case("header_no_cap.spice"))


# ngspice log

def test_measures_read():
    values = weights.read_measures(case("measures.out"), NAMES)
    assert values == {"va_c0": 0.488905, "va_c1": 0.4981404, "vb_c0": 0.488905, "vb_c1": 0.4981404}


@pytest.mark.parametrize("name, message", [
    ("measures_failed.out", r"measures_failed.out:15: vb_c1: Error: measure  vb_c1  avg\(TRIG\) : out of interval"),
    ("measures_missing.out", r"measures_missing.out: vb_c1: measure missing"),
    ("measures_garbled.out", r"measures_garbled.out:13: va_c1: unparsed value '4.98x404e-01'"),
    ("measures_aborted.out", r"measures_aborted.out:8: tran: doAnalyses: TRAN:  Timestep too small"),
    ("absent.log", r"absent.log: cannot read the ngspice log"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(weights.BenchError, match=message):
        weights.read_measures(case(name), NAMES)


# LSB check

@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_lsb_just_inside(ratio):
    error = weights.lsb_check(ratio * 9e-3, 9e-3)
    assert error == pytest.approx(100 * (ratio - 1))


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_lsb_just_past(ratio):
    with pytest.raises(weights.BenchError, match="lsb_error_pct: .* more than 1 %"):
        weights.lsb_check(ratio * 9e-3, 9e-3)


def test_formula_lsb_carries_the_bits_coupling():
    couplings, size = couplings_of("half.spice")
    unit = 14e-15
    total = 6 * unit + 4.36e-15
    expected = 3.0 * (3 * unit + 1.55e-15) / (3 * total)
    assert weights.formula_lsb(3.0, unit, couplings, bits=2) == pytest.approx(expected, rel=1e-12)


# Command

def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "1")
    assert weights.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
