"""dac8 model loop through OpenVAF and ngspice"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import linearity
import model_loop

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "model_loop.py")
BUILT = os.path.join(ROOT, "build", "va", "dac8.osdi")
SOURCE = os.path.join(ROOT, "cells", "dac8", "dac8.va")
CASES = os.path.join(ROOT, "tests", "cases", "loop")

# agreement of the loop with the weights, in LSB
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The built model, or the committed one compiled here; a missing tool fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    if os.path.isfile(BUILT):
        print(f"model: {BUILT}")
        return BUILT
    assert shutil.which("openvaf"), f"openvaf is not on PATH and {BUILT} is not built"
    out = str(tmp_path_factory.mktemp("va") / "dac8.osdi")
    result = subprocess.run(["openvaf", SOURCE, "-o", out], capture_output=True, text=True)
    assert result.returncode == 0, f"openvaf fails on {SOURCE}:\n{result.stdout}{result.stderr}"
    print(f"model: {SOURCE} compiled into {out}")
    return out


def loop(weights, osdi, folder, env=None):
    """Runs the loop; returns the exit code, the figures by name and stderr."""
    result = subprocess.run(
        [sys.executable, SCRIPT, weights, "--osdi", osdi, "--dir", str(folder)],
        capture_output=True,
        text=True,
        env=env,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    print(result.stderr)
    return result.returncode, figures, result.stderr


def expected(path):
    """Figures worked out from the weights alone: DNL and INL by code, their extremes, SNDR, image."""
    weights = linearity.read_weights(path)
    levels = {label: linearity.levels(weights.vdd, weights.halves[label]) for label in "AB"}
    levels[""] = linearity.interleaved(levels["A"], levels["B"])
    found = {}
    for label, values in levels.items():
        dnl, inl = linearity.end_point(values)
        by_code = {"dnl": np.concatenate([[np.nan], dnl]), "inl": inl}
        found[label] = (by_code, *linearity.dnl_inl_extremes(values))
    samples = linearity.interleaved_samples(levels["A"], levels["B"], linearity.sine_codes(weights.bits))
    return found, linearity.sndr_db(samples), linearity.image_dbc(samples)


def check_against_weights(name, osdi, folder):
    path = os.path.join(CASES, name)
    code, figures, _ = loop(path, osdi, folder)
    assert code == 0
    found, sndr, image = expected(path)

    # compare halves and the interleaved output
    # Equal values make a tie, so a printed code is checked by its value.
    for label, prefix in (("A", "a_"), ("B", "b_"), ("", "")):
        by_code, dnl, inl = found[label]
        for kind, extremes in (("dnl", dnl), ("inl", inl)):
            for end, value in (("min", extremes.minimum), ("max", extremes.maximum)):
                [printed] = figures[f"{prefix}{kind}_{end}_lsb"]
                [at] = figures[f"{prefix}{kind}_{end}_code"]
                print(f"{name} {prefix}{kind}_{end}: loop {printed:+.5f} at {at:.0f}, weights {value:+.5f}")
                assert printed == pytest.approx(value, abs=TOLERANCE)
                assert at == int(at)
                assert by_code[kind][int(at)] == pytest.approx(value, abs=1e-9)

    # compare the half figures, A min, A max, B min, B max
    for kind, index in (("dnl", 1), ("inl", 2)):
        wanted = []
        for label in "AB":
            wanted += [found[label][index].minimum, found[label][index].maximum]
        assert figures[f"half_{kind}_lsb"] == pytest.approx(wanted, abs=TOLERANCE)

    assert figures["sndr_db"] == [pytest.approx(sndr, abs=0.01)]
    assert figures["spur_fs2_fin_dbc"] == [pytest.approx(image, abs=0.05)]
    return figures


def test_ideal_weights_through_the_model(osdi, tmp_path):
    figures = check_against_weights("ideal.weights", osdi, tmp_path)
    assert abs(figures["sndr_db"][0] - 49.9) <= 0.2
    assert os.path.isfile(tmp_path / "loop.log")
    deck = (tmp_path / "loop.sp").read_text()
    assert "set num_threads=1" in deck and f"pre_osdi {os.path.abspath(osdi)}" in deck


def test_perturbed_weights_through_the_model(osdi, tmp_path):
    check_against_weights("perturbed.weights", osdi, tmp_path)


def test_gain_step_gives_the_image_through_the_model(osdi, tmp_path):
    code, figures, _ = loop(os.path.join(CASES, "gain_step.weights"), osdi, tmp_path)
    assert code == 0
    hand = 20 * math.log10(0.01 / 2)
    print(f"1 % gain step: image {figures['spur_fs2_fin_dbc'][0]:.2f} dBc, hand {hand:.2f} dBc")
    assert abs(figures["spur_fs2_fin_dbc"][0] - hand) <= 0.5


# failures


@pytest.mark.parametrize(
    "name, words",
    [
        ("garbled.weights", "garbled.weights:10: w4: value '16,0' is not a number"),
        ("short.weights", "short.weights:23: w4: missing, the file ends"),
        ("none.weights", "none.weights:1: vdd: cannot read the file"),
    ],
)
def test_bad_weights_fail(osdi, tmp_path, name, words):
    code, figures, error = loop(os.path.join(CASES, name), osdi, tmp_path)
    assert code != 0 and not figures
    assert words in error


def test_bad_model_fails(tmp_path):
    bad = tmp_path / "bad.osdi"
    bad.write_text("not a library\n")
    code, figures, error = loop(os.path.join(CASES, "ideal.weights"), str(bad), tmp_path)
    assert code != 0 and not figures
    assert "ngspice" in error


def test_model_of_other_bits_fails(osdi, tmp_path):
    weights = linearity.read_weights(os.path.join(CASES, "ideal.weights"))
    six = linearity.Weights(weights.vdd, 6, {})
    for label in "AB":
        six.halves[label] = linearity.half_from_weights(weights.vdd, [2.0**k for k in range(6)], 20.0, 20.0)
    path = tmp_path / "six.weights"
    linearity.write_weights(path, six, "cdac_half weights: written by test_model_loop.py, 6 bits")
    code, figures, error = loop(str(path), osdi, tmp_path)
    assert code != 0 and not figures
    assert "a model compiled for other than 6 bits" in error


def test_missing_ngspice_fails(osdi, tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    code, figures, error = loop(os.path.join(CASES, "ideal.weights"), osdi, tmp_path, env=env)
    assert code != 0 and not figures
    assert "cannot run ngspice" in error


def test_short_output_fails(tmp_path):
    data = tmp_path / "loop.data"
    data.write_text("0 0.5\n1e-05 0.5\n2e-05 0.6\n")
    times = np.array([5e-6, 1.5e-5, 2.5e-5])
    with pytest.raises(model_loop.LoopError, match="2 of 3 samples"):
        model_loop.sample(str(data), times)
    assert list(model_loop.sample(str(data), times[:2])) == pytest.approx([0.5, 0.55])


def test_missing_output_fails(tmp_path):
    with pytest.raises(model_loop.LoopError, match="wrote no"):
        model_loop.sample(str(tmp_path / "loop.data"), np.array([1e-6]))


# schedule


def test_halves_take_turns_through_every_code():
    updates = model_loop.ramp_updates(2)
    assert updates == [(0, 0), (1, 0), (0, 1), (1, 1), (0, 2), (1, 2), (0, 3), (1, 3)]
    with pytest.raises(model_loop.LoopError, match="take turns"):
        model_loop.schedule(2, 3.3, [(0, 0), (0, 1)])


def test_selects_break_before_they_make():
    sources, samples = model_loop.schedule(2, 3.3, model_loop.ramp_updates(2))
    period, gap, edge = model_loop.PERIOD, model_loop.GAP, model_loop.EDGE
    assert samples[0] == pytest.approx(2 * period - gap)
    assert np.diff(samples) == pytest.approx(period)

    # fall from the sample time, rise a gap after the next slot starts
    assert samples[0] + edge < 2 * period + gap
    selects = [s for s in sources if s.startswith("VSEL")]
    assert len(selects) == 2 and all("PULSE(" in s for s in selects)


# hold


HOLD_DECK = """dac8 hold test
VDD vdd 0 3.3
VDA da 0 PWL(0 0 1u 0 1.01u 3.3 4u 3.3 4.01u 0)
VRSTA rsta 0 PWL(0 3.3 1u 3.3 1.01u 0 4u 0 4.01u 3.3)
VSELA sela 0 PWL(0 0 2u 0 2.01u 3.3 3u 3.3 3.01u 0)
VSELB selb 0 PWL(0 0 7u 0 7.01u 3.3 8u 3.3 8.01u 0)
Ndac vdd 0 da da da da da da da da 0 0 0 0 0 0 0 0 rsta 0 sela selb out dac8_model
.model dac8_model dac8
.tran 10n 10u
.control
pre_osdi {osdi}
set num_threads=1
run
set wr_singlescale
wrdata {data} v(out)
quit
.endc
.end
"""


def test_out_holds_when_neither_half_is_selected(osdi, tmp_path):
    deck = tmp_path / "hold.sp"
    data = tmp_path / "hold.data"
    deck.write_text(HOLD_DECK.format(osdi=os.path.abspath(osdi), data=data))
    result = subprocess.run(["ngspice", "-b", "-o", str(tmp_path / "hold.log"), str(deck)], cwd=tmp_path)
    assert result.returncode == 0
    times = np.array([1.5e-6, 2.9e-6, 3.5e-6, 6.0e-6, 7.9e-6, 9.9e-6])
    out = model_loop.sample(str(data), times)
    full, zero = 3.3 * 308 / 361, 3.3 * 53 / 361
    print("OUT at " + ", ".join(f"{t * 1e6:.1f} us {v:.6f} V" for t, v in zip(times, out)))

    # nothing selected yet, then A at 255, held through A's reset, then B at 0, held
    assert out == pytest.approx([0, full, full, full, zero, zero], abs=1e-6)
