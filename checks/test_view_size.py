"""View size check tests"""

import pytest

import view_size


def sized(tmp_path, name, size):
    path = tmp_path / name
    path.write_bytes(b"x" * size)
    return str(path)


def run(capsys, paths):
    """Runs the check and returns its exit code and printed lines."""
    code = view_size.main(paths)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    return code, lines


def test_thresholds_are_the_limit_and_80_percent():
    assert (view_size.MARGIN, view_size.LIMIT) == (40960, 51200)


def test_file_one_byte_under_80_percent_passes(tmp_path, capsys):
    path = sized(tmp_path, "a.lef", 40959)
    code, lines = run(capsys, [path])
    assert code == 0
    assert lines == [
        f"view size: largest {path}, 40959 of 51200 bytes",
        "view size: 1 files under 40960 bytes, 80 % of 51200",
    ]


def test_file_at_80_percent_fails(tmp_path, capsys):
    path = sized(tmp_path, "a.spice", 40960)
    code, lines = run(capsys, [path])
    assert code == 1
    assert lines[0] == f"view size: {path}: 40960 bytes, at or above 80 % of the limit (40960 of 51200 bytes)"
    assert lines[1] == f"view size: largest {path}, 40960 of 51200 bytes"


def test_file_one_byte_under_the_limit_fails_at_80_percent(tmp_path, capsys):
    path = sized(tmp_path, "a.lef", 51199)
    code, lines = run(capsys, [path])
    assert code == 1
    assert lines[0] == f"view size: {path}: 51199 bytes, at or above 80 % of the limit (40960 of 51200 bytes)"


def test_file_at_the_limit_fails(tmp_path, capsys):
    path = sized(tmp_path, "a.gds", 51200)
    code, lines = run(capsys, [path])
    assert code == 1
    assert lines[0] == f"view size: {path}: 51200 bytes, at or above the limit of 51200 bytes"
    assert lines[1] == f"view size: largest {path}, 51200 of 51200 bytes"


def test_largest_file_named_in_either_order(tmp_path, capsys):
    small = sized(tmp_path, "small.spice", 10)
    large = sized(tmp_path, "large.spice", 20)
    for paths in ([small, large], [large, small]):
        code, lines = run(capsys, paths)
        assert code == 0
        assert lines[0] == f"view size: largest {large}, 20 of 51200 bytes"


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_big_file_fails_and_is_named_largest_in_either_order(tmp_path, capsys, order):
    small = sized(tmp_path, "small.spice", 45000)
    big = sized(tmp_path, "big.spice", 60000)
    paths = [small, big] if order == "forward" else [big, small]
    code, lines = run(capsys, paths)
    assert code == 1
    assert f"view size: largest {big}, 60000 of 51200 bytes" in lines
    assert sorted(line for line in lines if "at or above" in line) == [
        f"view size: {big}: 60000 bytes, at or above the limit of 51200 bytes",
        f"view size: {small}: 45000 bytes, at or above 80 % of the limit (40960 of 51200 bytes)",
    ]
    assert lines[-1] == "view size: FAIL, 2 problems in 2 files"


def test_missing_file_fails(tmp_path, capsys):
    present = sized(tmp_path, "present.lef", 100)
    absent = str(tmp_path / "absent.lef")
    code, lines = run(capsys, [present, absent])
    assert code == 1
    assert lines == [
        f"view size: {absent}: missing",
        f"view size: largest {present}, 100 of 51200 bytes",
        "view size: FAIL, 1 problems in 2 files",
    ]


def test_only_missing_files_fail(tmp_path, capsys):
    code, lines = run(capsys, [str(tmp_path / "absent.lef")])
    assert code == 1
    assert "view size: largest none, no view file read" in lines


def test_no_file_fails(capsys):
    code, lines = run(capsys, [])
    assert code == 1
    assert lines == [
        "view size: no view file given",
        "view size: largest none, no view file read",
        "view size: FAIL, 1 problems in 0 files",
    ]
