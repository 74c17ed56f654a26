"""Buffer slew deck tests"""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "buffer")
DECK = os.path.join(ROOT, "benches", "buffer_slew.sp")


def run_deck(folder):
    """Runs the deck as signoff does: its title, then the header and the cell, then the rest."""
    with open(DECK) as handle:
        title, *rest = handle.read().splitlines()
    lines = [title, f".include {os.path.join(CASES, 'header.spice')}", f".include {os.path.join(CASES, 'ideal_buf_ab.spice')}", *rest]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    print(result.stdout[-2000:])
    assert result.returncode == 0
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", result.stdout)}


def test_deck_loads_neither_models_nor_the_cell():
    with open(DECK) as handle:
        text = handle.read().lower()
    assert ".lib" not in text and ".include" not in text and ".subckt" not in text
    assert "{vdd}" in text and ".options klu" in text


def test_slew_of_the_behavioural_buffer(tmp_path):
    values = run_deck(tmp_path)
    expected = 318e-6 / 159.155e-12 / 1e6
    print(f"slew up {values['slew_up_vus']:.4f}, down {values['slew_down_vus']:.4f} V/us, expected {expected:.4f}")
    assert values["slew_up_vus"] == pytest.approx(expected, rel=0.03)
    assert values["slew_down_vus"] == pytest.approx(expected, rel=0.03)
    assert values["islew_ua"] == pytest.approx(3.3, rel=1e-3)

    # check SR = I/C_L with the load current halfway up
    assert values["iload_ua"] * 1e-6 / 10e-12 / 1e6 == pytest.approx(values["slew_up_vus"], rel=0.03)
