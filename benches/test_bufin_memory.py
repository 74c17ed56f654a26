"""Tests of the memory bench"""

import os

import pytest

import bufin_memory as bench
from spice_run import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = {"A": 9.0e-3, "B": 9.1e-3}
ZERO = {"A": 0.48, "B": 0.49}


def level(half, code):
    return ZERO[half] + code * LSB[half]


def clean_values():
    """Measures of a bench without memory: every update at its code's level."""
    values = {}
    codes = bench.schedule()
    for n in range(bench.UPDATES):
        values[f"o{n}"] = level(bench.half_of(n), codes[n])
    for n in bench.held_updates():
        for name in "hlpqe":
            values[f"{name}{n}"] = values[f"o{n}"]
    return values


def named(figures):
    out = {}
    for name, number in figures:
        out.setdefault(name, []).append(number)
    return out


@pytest.mark.parametrize("model", sorted(bench.DECKS))
def test_committed_deck_is_the_generators(model):
    print(f"bufin_memory: comparing {bench.DECKS[model]} with the generator")
    with open(os.path.join(ROOT, bench.DECKS[model])) as handle:
        assert handle.read() == bench.deck_text(model)


def test_schedule_steps_toggles_and_falls_early():
    codes = bench.schedule()
    assert len(codes) == bench.UPDATES
    for index, (old, new) in enumerate(bench.STEPS):
        first = bench.step_start(index)
        assert codes[first - 2:first] == [old, old]
        assert codes[first:first + bench.CASE_UPDATES] == [new] * bench.CASE_UPDATES
    toggles = codes[bench.TOGGLE_START:bench.EARLY_START]
    assert toggles == [255, 0] * (bench.TOGGLE_UPDATES // 2)
    assert bench.half_of(bench.TOGGLE_START) == "A"
    assert codes[bench.EARLY_UPDATE - 2] == 255 and codes[bench.EARLY_UPDATE] == 0


def high_spans(points):
    """Times where a PWL of 0/1 points is above 0, as (start, end) pairs."""
    spans, rising = [], 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if not v0 and v1:
            rising = t0
        if v0 and not v1:
            spans.append((rising, t1))
    return spans


def selects(half):
    edges = bench.select_edges(half, 1)
    return high_spans(bench.pulse_points(edges, bench.initial_level(edges)))


def resets(half):
    return high_spans(bench.pulse_points(bench.reset_edges(half, 1), 1))


def test_selects_break_before_make_by_50_ns():
    spans = sorted(selects("A") + selects("B"))
    assert len(spans) == bench.UPDATES + 1
    assert spans[0][0] == 0.0
    for (_, end), (begin, _) in zip(spans, spans[1:]):
        assert begin - end >= 50e-9 - 1e-15, (end, begin)


@pytest.mark.parametrize("half", bench.HALVES)
def test_codes_move_only_while_the_switch_is_open(half):
    codes = bench.schedule()
    conducts, held = selects(half), resets(half)
    early = []
    for bit in range(bench.BITS):
        points = bench.pulse_points(bench.bit_edges(half, bit, 1, codes), 0)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 == v1:
                continue
            conducting = any(begin <= t0 <= end for begin, end in conducts)
            if conducting:
                early.append(t0)
                continue
            if v0 and not v1:
                assert any(begin <= t0 and t1 <= end for begin, end in held), f"bit {bit} clears at {t0:g} outside its reset"
    if half == "A":
        expected = bench.start(bench.EARLY_UPDATE - 1) - bench.EARLY_S
        assert early and all(abs(t - expected) < 1e-15 for t in early)
    else:
        assert not early


def test_every_node_has_a_path_at_the_operating_point():
    """Both plates start in reset, and the second half's switch starts on, so bufin has a path too."""
    assert resets("A")[0][0] == 0.0 and resets("B")[0][0] == 0.0
    assert selects("B")[0] == (0.0, bench.start(0) + bench.EDGE_S)
    assert selects("A")[0][0] > bench.start(0)
    assert resets("B")[0][1] < bench.start(1)


def test_clean_values_give_zero_errors():
    figures = named(bench.figures(clean_values(), "run.log"))
    print(f"bufin_memory: {len(figures['error_lsb'])} judged errors")
    assert len(figures["error_lsb"]) == 2 * len(bench.STEPS) + bench.TOGGLE_UPDATES
    assert all(abs(e) < 1e-9 for e in figures["error_lsb"])
    assert figures["lsb_a_mv"] == [pytest.approx(9.0)]
    assert figures["lsb_b_mv"] == [pytest.approx(9.1)]
    assert figures["halves_offset_lsb"] == [pytest.approx(0.01 / 9.0e-3)]
    assert figures["drift_lsb"] == [0.0]
    assert figures["late_drift_lsb"] == [0.0]


@pytest.mark.parametrize("index", range(6))
def test_first_update_error_has_its_sign(index):
    values = clean_values()
    first = bench.step_start(index)
    values[f"o{first}"] += 0.3 * LSB["A"]
    values[f"o{first + 1}"] -= 0.26 * LSB["B"]
    old, new = bench.STEPS[index]
    figures = named(bench.figures(values, "run.log"))
    assert figures[f"first_{old}_{new}_lsb"] == [pytest.approx(0.3)]
    assert figures[f"second_{old}_{new}_lsb"] == [pytest.approx(-0.26)]


def test_error_against_the_same_half_nine_updates_on():
    values = clean_values()
    first = bench.step_start(2)
    values[f"o{first + bench.HELD}"] += 0.25 * LSB["A"]
    figures = named(bench.figures(values, "run.log"))
    assert figures["first_0_128_lsb"] == [pytest.approx(-0.25)]
    assert figures["second_0_128_lsb"] == [pytest.approx(0.0)]


@pytest.mark.parametrize("order", [(0.2, -0.3), (-0.3, 0.2)])
def test_toggle_keeps_the_largest_error_of_either_sign(order):
    values = clean_values()
    for n, error in zip(range(bench.TOGGLE_START, bench.EARLY_START, 2), order):
        values[f"o{n}"] += error * LSB["A"]
    figures = named(bench.figures(values, "run.log"))
    assert figures["toggle_a_lsb"] == [pytest.approx(-0.3)]
    assert figures["toggle_b_lsb"] == [pytest.approx(0.0)]


@pytest.mark.parametrize("order", [(0.05, 0.12), (0.12, 0.05)])
def test_drift_keeps_the_largest_move(order):
    values = clean_values()
    for n, reach in zip(bench.held_updates()[:2], order):
        values[f"h{n}"] += reach * LSB[bench.half_of(n)]
        values[f"q{n}"] -= reach / 2 * LSB[bench.half_of(n)]
    figures = named(bench.figures(values, "run.log"))
    assert figures["drift_lsb"] == [pytest.approx(0.12)]
    assert figures["late_drift_lsb"] == [pytest.approx(0.06)]


def test_early_fall_is_printed_for_both_updates():
    values = clean_values()
    values[f"o{bench.EARLY_UPDATE - 1}"] += 0.69 * LSB["B"]
    values[f"o{bench.EARLY_UPDATE}"] -= 0.1 * LSB["A"]
    figures = named(bench.figures(values, "run.log"))
    assert figures["early_other_lsb"] == [pytest.approx(0.69)]
    assert figures["early_own_lsb"] == [pytest.approx(-0.1)]
    assert all(abs(e) < 1e-9 for e in figures["error_lsb"])


def test_missing_measure_fails():
    values = clean_values()
    del values["o24"]
    with pytest.raises(BenchError, match="o24: no such measure"):
        bench.figures(values, "run.log")


def test_inverted_levels_fail():
    values = clean_values()
    for n in range(bench.UPDATES):
        values[f"o{n}"] = -values[f"o{n}"]
    with pytest.raises(BenchError, match="not above code 0"):
        bench.figures(values, "run.log")


def test_log_reader_takes_measures_and_fails_on_a_missing_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bufin memory\no1                  =  1.234560e+00\nh3 = -2.5e-01 at= 1e-05\ne3 = failed\n")
    values = bench.read_measures(str(log))
    assert values == {"o1": 1.23456, "h3": -0.25}
    with pytest.raises(BenchError, match="cannot read the log"):
        bench.read_measures(str(tmp_path / "none.log"))


@pytest.mark.parametrize("note, fails", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed", False),
    ("Note: Starting source stepping\nNote: Source stepping completed", True),
    ("Warning: source stepping failed\nNote: Transient op finished successfully", True),
])
def test_source_stepping_fails_the_log(tmp_path, note, fails):
    log = tmp_path / "run.log"
    log.write_text(note + "\no1 = 1.0\n")
    if fails:
        with pytest.raises(BenchError, match="source stepping"):
            bench.read_measures(str(log))
    else:
        assert bench.read_measures(str(log)) == {"o1": 1.0}


def test_garbled_log_fails_through_the_command(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("o0 = nan-ish\n")
    assert bench.main(["--log", str(log)]) == 1
    assert "no such measure" in capsys.readouterr().err
