"""GDS invariants check tests"""

import os
import subprocess
import sys
import time

import pytest

import gds_cases
import gds_invariants
import kit_layers
from test_kit_layers import layer_properties, write_kit

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "gds_invariants.py")

# centre of the valid half; B0 sits one place left of it
CENTRE = (30.0, 30.0)

# B1 off by 1.118 pitches, then B0 off by one pitch and a step once moved
TWO_CENTROIDS_OFF = {
    (1, 2): "B0", (1, 1): "B1", (2, 1): "B1",
    (3, 1): "B2", (3, 3): "B2", (1, 3): "B2", (2, 3): "B2", (3, 2): "VSS",
}


def problems_of(name, bits=3, **variant):
    """Draws a case, runs the check on it and returns its problems and the case layout."""
    case = gds_cases.draw_half(name, bits=bits, **variant)
    lines = []
    problems = gds_invariants.run(case["path"], bits, say=lines.append)
    print(f"{name}: {len(problems)} problems")
    for line in lines:
        print(f"  {line}")
    return problems, case, lines


def command_line(*arguments, env=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=120, env=env)


def branch_centre(case, net, column):
    x, bottom, top = case["tracks"][(net, column)]
    return f"({x:.3f}, {(bottom + top) / 2:.3f}) um"


def test_valid_half_passes():
    problems, case, lines = problems_of("valid.gds")
    assert problems == []
    assert "invariant 1 (units per bit): pass, B0=1 B1=2 B2=4" in lines


def test_command_line_prints_progress_and_pass():
    case = gds_cases.draw_half("valid.gds")
    result = command_line(case["path"], "--bits", "3")
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert lines[0].startswith(f"gds invariants: {case['path']}, cell cdac_half, 24 units")
    for number in range(1, 5):
        assert any(line.startswith(f"invariant {number} (") and ": pass, " in line for line in lines)
    assert lines[-1] == "gds invariants: PASS"


def test_command_line_prints_the_failed_invariant():
    case = gds_cases.draw_half("guard_ring_gap.gds", ring_gap=True)
    result = command_line(case["path"], "--bits", "3")
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert any(line.startswith("invariant 3 (guard rings): FAIL, transistor at (18.000, 3.600) um") for line in lines)
    assert lines[-1] == "gds invariants: FAIL (1 problems)"


def test_pins_inside_the_unit_cell_name_no_net():
    problems, case, lines = problems_of("valid.gds")
    assert problems == []
    assert any(", 24 units, 8 active, 3 bits" in line for line in lines)


def test_one_extra_unit_on_a_bit_fails():
    problems, case, lines = problems_of("bit_extra_unit.gds", assign={(3, 2): "B2"})
    assert problems == ["invariant 1: B2 owns 5 units, expected 4"]
    assert "invariant 1 (units per bit): FAIL, B2 owns 5 units, expected 4" in lines


def test_one_unit_short_on_a_bit_fails():
    problems, case, lines = problems_of("bit_short_unit.gds", assign={(3, 3): "VSS"})
    assert problems == ["invariant 1: B2 owns 3 units, expected 4"]


def test_centroid_one_step_beyond_a_pitch_fails():
    problems, case, lines = problems_of("centroid_beyond.gds", shift={"B0": (-0.005, 0.0)})
    x, y, net = case["places"][(1, 2)]
    assert (net, case["centre"]) == ("B0", CENTRE)
    assert round(CENTRE[0] - x, 6) == 5.005
    assert problems == [
        "invariant 2: B0 centroid at (24.995, 30.000) um lies 5.005 um from the array centre "
        "(30.000, 30.000) um, more than one pitch (5.000 um)"
    ]


def test_centroid_exactly_one_pitch_off_passes():
    problems, case, lines = problems_of("centroid_one_pitch.gds")
    x, y, net = case["places"][(1, 2)]
    assert (net, CENTRE[0] - x, CENTRE[1] - y) == ("B0", 5.0, 0.0)
    assert problems == []
    assert any("pass, worst B0 5.000 um from centre" in line for line in lines)


def test_centroid_one_step_inside_a_pitch_passes():
    problems, case, lines = problems_of("centroid_inside.gds", shift={"B0": (0.005, 0.0)})
    assert problems == []


def test_worst_centroid_named_alike_in_either_order():
    variant = {"assign": TWO_CENTROIDS_OFF, "shift": {"B0": (-0.005, 0.0)}}
    forward, case, lines = problems_of("centroid_worst.gds", **variant)
    backward, case, lines = problems_of("centroid_worst_reversed.gds", reverse=True, **variant)
    assert forward == backward
    assert [problem.split(" centroid")[0] for problem in forward] == ["invariant 2: B1", "invariant 2: B0"]
    assert "lies 5.590 um" in forward[0] and "lies 5.005 um" in forward[1]
    assert any(line.startswith("invariant 2 (centroids and dummy ring): FAIL, B1 centroid") for line in lines)


def test_dummy_ring_missing_one_place_fails():
    problems, case, lines = problems_of("ring_missing_place.gds", omit={(4, 2)})
    assert problems == ["invariant 2: dummy ring: place (4, 2) at (40.000, 30.000) um holds no unit"]


def test_guard_ring_with_gap_fails_naming_the_transistor():
    problems, case, lines = problems_of("guard_ring_gap.gds", ring_gap=True)
    x, y, gate = case["transistors"][0]
    assert gate == "RST"
    assert problems == [
        f"invariant 3: transistor at ({x:.3f}, {y:.3f}) um, gate on RST, lies in an open guard ring "
        "from (16.000, 2.000) um to (20.000, 6.000) um"
    ]


def test_transistor_without_a_ring_fails():
    problems, case, lines = problems_of("guard_ring_none.gds", ringless=True)
    x, y, gate = case["transistors"][0]
    assert problems == [f"invariant 3: transistor at ({x:.3f}, {y:.3f}) um, gate on RST, lies in no closed guard ring"]


def test_transistor_nested_in_two_rings_passes():
    problems, case, lines = problems_of("guard_ring_nested.gds", outer_ring=True)
    assert problems == []
    assert any("pass, 2 transistors, 3 closed guard rings" in line for line in lines)


def test_gapped_ring_inside_a_closed_ring_fails():
    problems, case, lines = problems_of("guard_ring_gap_nested.gds", ring_gap=True, outer_ring=True)
    x, y, gate = case["transistors"][0]
    assert problems == [
        f"invariant 3: transistor at ({x:.3f}, {y:.3f}) um, gate on RST, lies in an open guard ring "
        "from (16.000, 2.000) um to (20.000, 6.000) um"
    ]


def test_bank_of_closed_rings_passes():
    problems, case, lines = problems_of("bank.gds", bank=True)
    assert problems == []
    assert sorted(case["bank"]) == ["hv_inv_x2", "hv_inv_x4", "hv_nand2"]
    assert any("pass, 10 transistors, 6 closed guard rings" in line for line in lines)


def expected_open(case, cell):
    """Returns the problems of every transistor of a bank cell whose own ring is open."""
    x0, y0, x1, y1 = case["bank"][cell]["ring"]
    return [
        f"invariant 3: transistor in {cell} at ({x:.3f}, {y:.3f}) um, gate on {gate}, lies in an open guard ring "
        f"from ({x0:.3f}, {y0:.3f}) um to ({x1:.3f}, {y1:.3f}) um"
        for x, y, gate in case["bank"][cell]["channels"]
    ]


def test_innermost_open_ring_named_in_either_order():
    variant = {"ring_gap": True, "outer_ring": True, "outer_gap": True}
    forward, case, lines = problems_of("guard_ring_two_gaps.gds", **variant)
    backward, case, lines = problems_of("guard_ring_two_gaps_reversed.gds", reverse=True, **variant)
    assert forward == backward
    assert forward == [
        "invariant 3: transistor at (18.000, 3.600) um, gate on RST, lies in an open guard ring "
        "from (16.000, 2.000) um to (20.000, 6.000) um"
    ]


@pytest.mark.parametrize("cell, transistors", [("hv_inv_x2", 2), ("hv_inv_x4", 2), ("hv_nand2", 4)])
def test_gap_in_a_bank_cell_ring_fails_in_either_order(cell, transistors):
    forward, case, lines = problems_of(f"bank_gap_{cell}.gds", bank=True, bank_gap=(cell, 1.0))
    backward, case, lines = problems_of(f"bank_gap_{cell}_reversed.gds", bank=True, bank_gap=(cell, 1.0), reverse=True)
    assert forward == backward
    assert len(forward) == transistors
    assert forward == expected_open(case, cell)


def test_one_step_gap_in_a_bank_cell_ring_fails():
    problems, case, lines = problems_of("bank_gap_step.gds", bank=True, bank_gap=("hv_inv_x4", 0.005))
    assert problems == expected_open(case, "hv_inv_x4")


@pytest.mark.parametrize("column", [1, 3])
def test_branch_one_step_longer_fails_in_either_order(column):
    found = []
    for reverse in (False, True):
        name = f"branch_long_{column}{'_reversed' if reverse else ''}.gds"
        problems, case, lines = problems_of(name, branch_extra={("B2", column): 0.005}, reverse=reverse)
        found.append(problems)
    assert found[0] == found[1]
    assert len(found[0]) == 1
    assert found[0][0].startswith("invariant 4: B2 branches differ by 0.005 um: shortest 21.700 um at ")
    assert found[0][0].endswith(f"longest 21.705 um at {branch_centre(case, 'B2', column)}")


def test_branch_half_a_step_longer_passes():
    problems, case, lines = problems_of("branch_half_step.gds", branch_extra={("B2", 1): 0.002})
    assert problems == []


@pytest.mark.parametrize("extra", [{("B2", 1): 0.005, ("B2", 3): 0.010}, {("B2", 1): 0.010, ("B2", 3): 0.005}])
def test_shortest_and_longest_branch_named_alike_in_either_order(extra):
    forward, case, lines = problems_of("branch_worst.gds", branch_extra=extra)
    backward, case, lines = problems_of("branch_worst_reversed.gds", branch_extra=extra, reverse=True)
    longest = max(extra, key=extra.get)[1]
    assert forward == backward
    assert forward == [
        f"invariant 4: B2 branches differ by 0.010 um: shortest 21.700 um at {branch_centre(case, 'B2', 2)}, "
        f"longest 21.710 um at {branch_centre(case, 'B2', longest)}"
    ]


def test_tied_shortest_branches_named_alike_in_either_order():
    forward, case, lines = problems_of("branch_tie.gds", branch_extra={("B2", 2): 0.005})
    backward, case, lines = problems_of("branch_tie_reversed.gds", branch_extra={("B2", 2): 0.005}, reverse=True)
    assert forward == backward
    assert f"shortest 21.700 um at {branch_centre(case, 'B2', 1)}" in forward[0]


def test_track_drawn_in_pieces_is_one_branch():
    problems, case, lines = problems_of("branch_pieces.gds", track_pieces=4)
    assert problems == []
    assert any("pass, 6 branches" in line for line in lines)


def test_bit_without_branch_fails():
    problems, case, lines = problems_of("branch_none.gds", untracked={"B1"})
    assert "invariant 4: B1 has no Metal4 branch" in problems


def test_garbled_file_exits_2():
    path = gds_cases.write_garbled("garbled.gds")
    result = command_line(path, "--bits", "3")
    print(result.stderr)
    assert result.returncode == 2
    assert f"{path}: not a GDS file" in result.stderr


def test_missing_file_exits_2():
    path = gds_cases.case_path("absent.gds")
    if os.path.exists(path):
        os.remove(path)
    result = command_line(path, "--bits", "3")
    print(result.stderr)
    assert result.returncode == 2
    assert f"{path}: no such file" in result.stderr


def test_missing_bit_label_exits_2():
    case = gds_cases.draw_half("label_missing.gds", drop_labels={"B1"})
    result = command_line(case["path"], "--bits", "3")
    print(result.stderr)
    assert result.returncode == 2
    assert f"{case['path']}: bit label B1 is missing" in result.stderr


def test_ambiguous_bit_label_exits_2():
    valid = gds_cases.draw_half("valid.gds")
    x = valid["tracks"][("B0", 1)][0]
    y = valid["buses"]["B1"]
    case = gds_cases.draw_half("label_ambiguous.gds", extra_labels=[("B1", "TEXT.drawing", x, y)])
    result = command_line(case["path"], "--bits", "3")
    print(result.stderr)
    assert result.returncode == 2
    assert f"label B1 at ({x:.3f}, {y:.3f}) um lies on metals of 2 different nets" in result.stderr


def test_label_on_no_metal_is_an_error():
    case = gds_cases.draw_half("label_off_metal.gds", extra_labels=[("VSS", "TEXT.drawing", 1.0, 1.0)])
    with pytest.raises(gds_invariants.CheckError, match=r"label VSS at \(1.000, 1.000\) um lies on no metal"):
        gds_invariants.check(case["path"], 3)


def test_several_top_cells_need_a_choice():
    case = gds_cases.draw_half("two_tops.gds", extra_top=True)
    with pytest.raises(gds_invariants.CheckError, match="2 top cells"):
        gds_invariants.check(case["path"], 3)
    with pytest.raises(gds_invariants.CheckError, match="no cell named absent"):
        gds_invariants.check(case["path"], 3, top="absent")
    assert gds_invariants.check(case["path"], 3, top="cdac_half") == []


def kit_copy(move=None, drop=None):
    """Returns the kit's own layers for the check, one of them moved or dropped."""
    found = kit_layers.layers(gds_invariants.KIT_LAYERS)
    return [
        (name, move[1] if move and name == move[0] else f"{layer}/{datatype}")
        for name, (layer, datatype) in found.items() if name != drop
    ]


def run_with_kit(capsys):
    """Runs the check in this process on the valid half and returns its exit code and error text."""
    code = gds_invariants.main([gds_cases.case_path("valid.gds"), "--bits", "3"])
    error = capsys.readouterr().err
    print(error)
    return code, error


def test_layers_come_from_the_kit_file(tmp_path, monkeypatch, capsys):
    gds_cases.draw_half("valid.gds")
    same, moved = kit_copy(), kit_copy(move=("TEXT.drawing", "64/0"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    write_kit(tmp_path, layer_properties(same))
    assert run_with_kit(capsys) == (0, "")

    # move the net labels to another layer, so the half's labels name nothing
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "moved"))
    path = write_kit(tmp_path / "moved", layer_properties(moved))
    code, error = run_with_kit(capsys)
    assert code == 2
    assert "bit label B0 is missing from the top cell" in error
    assert kit_layers.layers(["TEXT.drawing"], path) == {"TEXT.drawing": (64, 0)}


def test_unset_pdk_root_exits_2(monkeypatch, capsys):
    gds_cases.draw_half("valid.gds")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, error = run_with_kit(capsys)
    assert code == 2
    assert error.startswith("gds invariants: ERROR, PDK_ROOT is not set")
    assert kit_layers.LAYER_FILE in error


def test_unset_pdk_root_on_the_command_line_exits_2():
    case = gds_cases.draw_half("valid.gds")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = command_line(case["path"], "--bits", "3", env=env)
    print(result.stderr)
    assert result.returncode == 2
    assert "gds invariants: ERROR, PDK_ROOT is not set" in result.stderr


def test_missing_kit_file_exits_2(tmp_path, monkeypatch, capsys):
    gds_cases.draw_half("valid.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, error = run_with_kit(capsys)
    assert code == 2
    assert f"gds invariants: ERROR, {tmp_path / kit_layers.LAYER_FILE}: no such file" in error


@pytest.mark.parametrize("text", ["<layer-properties><properties><name>Activ", "\x00\x01 not xml", "<html></html>"])
def test_garbled_kit_file_exits_2(tmp_path, monkeypatch, capsys, text):
    gds_cases.draw_half("valid.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = write_kit(tmp_path, text)
    code, error = run_with_kit(capsys)
    assert code == 2
    assert f"gds invariants: ERROR, {path}: not a KLayout layer-properties file" in error


def test_kit_file_without_a_layer_exits_2(tmp_path, monkeypatch, capsys):
    gds_cases.draw_half("valid.gds")
    short = kit_copy(drop="Vmim.drawing")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = write_kit(tmp_path, layer_properties(short))
    code, error = run_with_kit(capsys)
    assert code == 2
    assert f"gds invariants: ERROR, {path}: layer Vmim.drawing is not in the kit's layer file" in error


def test_cases_take_their_layers_from_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = write_kit(tmp_path, layer_properties([("Activ.drawing", "1/0")]))
    with pytest.raises(kit_layers.KitError, match=f"{path}: layer GatPoly.drawing is not in the kit's layer file"):
        gds_cases.draw_half("kit_short.gds")


def test_full_size_half_passes_in_seconds():
    case = gds_cases.draw_half("full_size.gds", bits=8, size=19, switches=300, track_pieces=40)
    lines = []
    start = time.monotonic()
    problems = gds_invariants.run(case["path"], 8, say=lines.append)
    seconds = time.monotonic() - start
    print(f"full size half: {len(case['places'])} units checked in {seconds:.1f} s")
    assert problems == []
    assert "invariant 1 (units per bit): pass, B0=1 B1=2 B2=4 B3=8 B4=16 B5=32 B6=64 B7=128" in lines
    assert seconds < 30
