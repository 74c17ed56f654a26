"""Wiring capacitance per net tests"""

import os

import net_caps

CASES = os.path.join(os.path.dirname(__file__), "..", "tests", "cases", "net_caps")


def case(name):
    return os.path.join(CASES, name)


def run(capsys, argv):
    """Runs the script and returns its exit code and printed lines."""
    capsys.readouterr()
    code = net_caps.main(argv)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    return code, lines


def test_nets_sum_their_couplings_to_other_nets(capsys):
    path = case("small.spice")
    code, lines = run(capsys, [path, "A", "B"])
    assert code == 0
    assert lines == [
        f"net caps: {path}, 5 capacitors, 16.00 fF in all",
        "net caps: A 3.50 fF (B 3.00, VSS 0.50)",
        "net caps: B 6.50 fF (OUT 3.50, A 3.00)",
    ]


def test_order_of_the_capacitors_changes_nothing(capsys):
    small = run(capsys, [case("small.spice"), "A", "B"])[1]
    reversed_ = run(capsys, [case("reversed.spice"), "A", "B"])[1]
    assert small[1:] == reversed_[1:]


def test_largest_coupling_comes_first_either_way_round(tmp_path, capsys):
    for first, second in [(1, 2), (2, 1)]:
        path = tmp_path / f"case_{first}.spice"
        path.write_text(f"* case\nC0 N X {first}e-15\nC1 N Y {second}e-15\n")
        code, lines = run(capsys, [str(path), "N"])
        big = "X" if first > second else "Y"
        small = "Y" if big == "X" else "X"
        assert code == 0
        assert lines[1] == f"net caps: N 3.00 fF ({big} 2.00, {small} 1.00)"


def test_value_with_a_letter_fails_with_its_line(capsys):
    path = case("garbled.spice")
    code, lines = run(capsys, [path, "A"])
    assert code == 1
    assert lines == [f"net caps: {path}:7: C2 has the value '5e-16x', not a number"]


def test_capacitor_without_a_value_fails_with_its_line(capsys):
    path = case("short.spice")
    code, lines = run(capsys, [path, "A"])
    assert code == 1
    assert lines == [f"net caps: {path}:8: C3 has 2 fields, not two nodes and a value"]


def test_negative_capacitor_fails(tmp_path, capsys):
    path = tmp_path / "negative.spice"
    path.write_text("* case\nC0 N X 1e-15\nC1 N Y -1e-16\n")
    code, lines = run(capsys, [str(path), "N"])
    assert code == 1
    assert lines == [f"net caps: {path}:3: C1 is negative (-1e-16)"]


def test_netlist_without_capacitors_fails(capsys):
    path = case("no_caps.spice")
    code, lines = run(capsys, [path, "A"])
    assert code == 1
    assert lines == [f"net caps: {path}: no capacitor in the netlist"]


def test_missing_netlist_fails(tmp_path, capsys):
    path = str(tmp_path / "absent.spice")
    code, lines = run(capsys, [path, "A"])
    assert code == 1
    assert lines == [f"net caps: {path}: No such file or directory"]


def test_net_without_capacitors_fails(capsys):
    path = case("small.spice")
    code, lines = run(capsys, [path, "A", "INP"])
    assert code == 1
    assert lines == [f"net caps: {path}: no capacitor on INP"]
