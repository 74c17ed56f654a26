"""Linearity figures and the weights file"""

import math
import os

import numpy as np
import pytest

import linearity

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases", "loop")


def case(name):
    return os.path.join(CASES, name)


def half_levels(name, label="A"):
    weights = linearity.read_weights(case(name))
    return linearity.levels(weights.vdd, weights.halves[label])


# coherent sine


def test_ideal_quantiser_gives_49_9_db():
    codes = linearity.sine_codes(8)
    sndr = linearity.sndr_db(codes)
    print(f"ideal 8-bit quantiser: {sndr:.3f} dB in {linearity.SAMPLES} samples of {linearity.CYCLES} cycles")
    assert abs(sndr - 49.9) <= 0.2
    assert codes.min() == 0 and codes.max() == 255


def test_sine_is_coherent_with_a_prime_count_of_cycles():
    cycles, samples = linearity.CYCLES, linearity.SAMPLES
    assert samples >= 256 and samples % 2 == 0
    assert all(cycles % d for d in range(2, int(math.sqrt(cycles)) + 1))
    assert math.gcd(cycles, samples) == 1
    with pytest.raises(ValueError):
        linearity.sine_codes(8, samples=1024, cycles=64)


def test_pure_tone_has_no_image():
    phase = 2 * np.pi * linearity.CYCLES * np.arange(linearity.SAMPLES) / linearity.SAMPLES
    tone = 1 + np.sin(phase)
    assert linearity.sndr_db(tone) > 150
    assert linearity.image_dbc(tone) == pytest.approx(-300)


def test_one_percent_gain_step_gives_an_image_near_minus_46_dbc():
    # hand: an image of half the gain step, 20 log10(0.01 / 2) = -46.0 dBc
    weights = linearity.read_weights(case("gain_step.weights"))
    levels_a = linearity.levels(weights.vdd, weights.halves["A"])
    levels_b = linearity.levels(weights.vdd, weights.halves["B"])
    assert levels_b[200] / levels_a[200] == pytest.approx(1.01)
    samples = linearity.interleaved_samples(levels_a, levels_b, linearity.sine_codes(8))
    image = linearity.image_dbc(samples)
    print(f"1 % gain step: image {image:.2f} dBc, hand {20 * math.log10(0.01 / 2):.2f} dBc")
    assert abs(image - 20 * math.log10(0.01 / 2)) <= 0.5


def test_sample_n_comes_from_half_n_mod_2():
    levels_a = np.arange(4) * 10.0
    levels_b = np.arange(4) * 10.0 + 1
    assert list(linearity.interleaved_samples(levels_a, levels_b, [3, 3, 0, 2])) == [30, 31, 0, 21]
    assert list(linearity.interleaved(levels_a, levels_b)) == [0, 11, 20, 31]


# end-point DNL and INL


def test_bit7_at_127_gives_dnl_minus_1_at_code_128():
    dnl, inl = linearity.dnl_inl_extremes(half_levels("bit7_127.weights"))
    print(f"bit 7 at 127: DNL {dnl.minimum} at code {dnl.minimum_code}")
    assert (dnl.minimum, dnl.minimum_code) == (pytest.approx(-1.0, abs=1e-9), 128)
    assert dnl.worst() == (dnl.minimum, 128)


def test_bit7_at_129_gives_dnl_plus_0_992_at_code_128():
    # the end-point LSB is 256/255 of a unit, so the step of 2 units is 2 x 255/256 = 1.9921875 LSB
    dnl, inl = linearity.dnl_inl_extremes(half_levels("bit7_129.weights"))
    print(f"bit 7 at 129: DNL {dnl.maximum} at code {dnl.maximum_code}")
    assert (dnl.maximum, dnl.maximum_code) == (pytest.approx(2 * 255 / 256 - 1, abs=1e-9), 128)
    assert dnl.worst() == (dnl.maximum, 128)


def test_planted_bit3_error_gives_the_hand_inl():
    # bit 3 at 8.5: the end-point LSB is 255.5/255 units, so
    # INL(c) = 0.5 d3(c) 255/255.5 - 0.5 c/255.5, greatest at code 8 and least at code 247
    dnl, inl = linearity.dnl_inl_extremes(half_levels("bit3_high.weights"))
    hand = 123.5 / 255.5
    print(f"bit 3 at 8.5: INL {inl.minimum:.6f} at {inl.minimum_code}, {inl.maximum:.6f} at {inl.maximum_code}")
    assert (inl.maximum, inl.maximum_code) == (pytest.approx(hand, abs=1e-9), 8)
    assert (inl.minimum, inl.minimum_code) == (pytest.approx(-hand, abs=1e-9), 247)

    # every code 8 mod 16 steps by 1.5 units and every code 0 mod 16 by 0.5, equal but for rounding
    assert dnl.maximum == pytest.approx(1.5 * 255 / 255.5 - 1, abs=1e-9)
    assert dnl.maximum_code % 16 == 8
    assert dnl.minimum == pytest.approx(0.5 * 255 / 255.5 - 1, abs=1e-9)
    assert dnl.minimum_code % 16 == 0


def test_ideal_weights_give_zero_dnl_and_inl():
    levels = half_levels("ideal.weights")
    assert levels[0] == pytest.approx(3.3 * 53 / 361)
    assert levels[255] == pytest.approx(3.3 * 308 / 361)
    dnl, inl = linearity.end_point(levels)
    assert len(dnl) == 255 and len(inl) == 256
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9


# worst-of picks


@pytest.mark.parametrize(
    "values, expected",
    [
        ([0.1, -0.3, 0.2], (-0.3, 2, 0.2, 3)),
        ([0.2, -0.3, 0.1], (-0.3, 2, 0.2, 1)),
        ([-0.3, 0.2, 0.1], (-0.3, 1, 0.2, 2)),
        ([0.1, 0.2, -0.3], (-0.3, 3, 0.2, 2)),
    ],
)
def test_extremes_name_their_codes_in_either_order(values, expected):
    found = linearity.extremes(values, first_code=1)
    assert (found.minimum, found.minimum_code, found.maximum, found.maximum_code) == expected


def test_extremes_tie_goes_to_the_lowest_code():
    found = linearity.extremes([0.5, -0.5, 0.5, -0.5])
    assert (found.minimum_code, found.maximum_code) == (1, 0)


@pytest.mark.parametrize(
    "minimum, maximum, expected",
    [(-0.3, 0.2, (-0.3, 5)), (-0.2, 0.3, (0.3, 9)), (-0.3, 0.3, (-0.3, 5))],
)
def test_worst_is_the_largest_magnitude(minimum, maximum, expected):
    assert linearity.Extremes(minimum, 5, maximum, 9).worst() == expected


def test_dnl_codes_start_at_1():
    levels = [0.0, 1.0, 2.5, 3.0]
    dnl, inl = linearity.dnl_inl_extremes(levels)
    assert (dnl.maximum_code, dnl.minimum_code) == (2, 3)
    assert (inl.maximum_code, inl.minimum_code) == (2, 0)


# weights file


def test_ideal_file_reads():
    weights = linearity.read_weights(case("ideal.weights"))
    assert (weights.vdd, weights.bits) == (3.3, 8)
    for label in "AB":
        half = weights.halves[label]
        assert half.weights == [2.0**k for k in range(8)]
        assert (half.offset, half.parasitic, half.superposition) == (53.0, 53.0, 0.0)
        assert half.lsb_v == pytest.approx(3.3 / 361)


def test_written_file_reads_back_exactly(tmp_path):
    weights = linearity.read_weights(case("perturbed.weights"))
    weights.halves["B"].weights[3] = 8.0 + 1 / 3
    path = tmp_path / "round.weights"
    linearity.write_weights(path, weights, "cdac_half weights: written by test_linearity.py")
    assert path.read_text().splitlines()[0] == "# cdac_half weights: written by test_linearity.py"
    assert linearity.read_weights(path) == weights


def failure(path):
    with pytest.raises(linearity.WeightsError) as caught:
        linearity.read_weights(path)
    error = caught.value
    print(f"rejected: {error}")
    assert str(error).startswith(f"{path}:{error.line}: {error.key}: ")
    return error


def test_missing_file_fails(tmp_path):
    path = str(tmp_path / "none.weights")
    error = failure(path)
    assert (error.line, error.key) == (1, "vdd")
    assert "cannot read" in str(error)


def test_short_file_fails():
    error = failure(case("short.weights"))
    assert (error.line, error.key) == (23, "w4")
    assert "the file ends" in str(error)


def test_garbled_value_fails():
    error = failure(case("garbled.weights"))
    assert (error.line, error.key) == (10, "w4")
    assert "'16,0' is not a number" in str(error)


def edited(tmp_path, edit):
    """The ideal file with `edit` applied to its list of lines (line n at index n - 1)."""
    with open(case("ideal.weights")) as handle:
        lines = handle.read().splitlines()
    edit(lines)
    path = tmp_path / "edited.weights"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def replace(index, text):
    def edit(lines):
        lines[index - 1] = text
    return edit


def insert(index, text):
    def edit(lines):
        lines.insert(index - 1, text)
    return edit


def delete(index):
    def edit(lines):
        del lines[index - 1]
    return edit


def swap(first, second):
    def edit(lines):
        lines[first - 1], lines[second - 1] = lines[second - 1], lines[first - 1]
    return edit


def cut(index):
    def edit(lines):
        del lines[index - 1:]
    return edit


# line numbers of ideal.weights: 2 vdd, 3 bits, 4 half A, 5 lsb_v, 6-13 w0-w7, 14 offset,
# 15 parasitic, 16 superposition, 17 half B, 18 lsb_v, 19-26 w0-w7, 27 offset
@pytest.mark.parametrize(
    "edit, line, key, words",
    [
        (delete(2), 2, "vdd", "missing, found bits"),
        (insert(10, "w3 8.0"), 10, "w3", "repeated (first at line 9)"),
        (insert(4, "bits 8"), 4, "bits", "repeated (first at line 3)"),
        (replace(15, "parastic 53.0"), 15, "parastic", "unknown key"),
        (swap(14, 15), 14, "parasitic", "out of order, expected offset"),
        (delete(13), 13, "w7", "missing, found offset (bits is 8, so w0 to w7)"),
        (replace(3, "bits 7"), 13, "w7", "more weights than bits 7 allows"),
        (delete(16), 16, "superposition", "missing, found half"),
        (cut(17), 17, "half", "half B is missing"),
        (replace(17, "half A"), 17, "half", "expected half B, found A"),
        (replace(5, "lsb_v 0"), 5, "lsb_v", "must be positive"),
        (replace(18, "lsb_v -0.009"), 18, "lsb_v", "must be positive"),
        (replace(7, "w1"), 7, "w1", "needs one value, found 0"),
        (replace(7, "w1 2.0 2.0"), 7, "w1", "needs one value, found 2"),
        (replace(3, "bits 11"), 3, "bits", "1 to 10"),
        (replace(2, "vdd nan"), 2, "vdd", "not finite"),
        (insert(30, "w8 256.0"), 30, "w8", "unexpected after half B"),
    ],
)
def test_faulty_file_fails_naming_line_and_key(tmp_path, edit, line, key, words):
    error = failure(edited(tmp_path, edit))
    assert (error.line, error.key) == (line, key)
    assert words in str(error)
