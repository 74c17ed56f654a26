"""View size check tests"""

import view_size


def sized(tmp_path, name, size):
    path = tmp_path / name
    path.write_bytes(b"x" * size)
    return str(path)


def test_file_one_byte_under_passes(tmp_path):
    assert view_size.main([sized(tmp_path, "a.lef", 51199)]) == 0


def test_file_at_the_limit_fails(tmp_path):
    assert view_size.main([sized(tmp_path, "a.gds", 51200)]) == 1


def test_big_file_fails_in_either_order(tmp_path):
    small = sized(tmp_path, "small.spice", 10)
    big = sized(tmp_path, "big.spice", 60000)
    assert view_size.main([small, big]) == 1
    assert view_size.main([big, small]) == 1


def test_missing_file_fails(tmp_path):
    assert view_size.main([str(tmp_path / "absent.lef")]) == 1


def test_no_file_fails():
    assert view_size.main([]) == 1


def test_problem_names_the_file(tmp_path):
    big = sized(tmp_path, "big.lef", 51200)
    assert view_size.check([big]) == [f"{big}: 51200 bytes, limit is under 51200"]
