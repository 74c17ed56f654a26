"""Capacitor weights and linearity figures"""

import math
from dataclasses import dataclass

import numpy as np

HALVES = ("A", "B")

# coherent sine of 101 cycles in 1024 samples
# An odd prime in a power of two puts the interleave image at bin N/2 - M, clear of every
# low harmonic, and an ideal 8-bit quantiser gives 49.96 dB here (49.35 dB at 256 samples).
SAMPLES = 1024
CYCLES = 101


class WeightsError(Exception):
    """A weights file that can't be used, with the file, line and key it stops at."""

    def __init__(self, path, line, key, message):
        self.path = str(path)
        self.line = line
        self.key = key
        super().__init__(f"{path}:{line}: {key}: {message}")


@dataclass
class Half:
    lsb_v: float
    weights: list
    offset: float
    parasitic: float
    superposition: float


@dataclass
class Weights:
    vdd: float
    bits: int
    halves: dict


def half_keys(bits):
    return ["lsb_v"] + [f"w{k}" for k in range(bits)] + ["offset", "parasitic", "superposition"]


def _number(path, line, key, text):
    try:
        value = float(text)
    except ValueError:
        raise WeightsError(path, line, key, f"value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WeightsError(path, line, key, f"value {text!r} is not finite")
    return value


def _entries(path):
    """Yields (line number, key, value text) of every line that is not blank or a comment."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise WeightsError(path, 1, "vdd", f"cannot read the file ({error.strerror})") from None
    for number, raw in enumerate(text.splitlines(), start=1):
        content = raw.split("#", 1)[0].strip()
        if not content:
            continue
        fields = content.split()
        if len(fields) != 2:
            raise WeightsError(path, number, fields[0], f"needs one value, found {len(fields) - 1}")
        yield number, fields[0], fields[1]


def _known(key):
    if key in ("vdd", "bits", "half", "lsb_v", "offset", "parasitic", "superposition"):
        return True
    return key.startswith("w") and key[1:].isdigit()


class _Cursor:
    """Walks the entries against the keys expected, one section at a time."""

    def __init__(self, path, entries):
        self.path = path
        self.entries = entries
        self.position = 0
        self.seen = {}

    def section_rest(self):
        """Keys from here up to the next half line."""
        keys = []
        for _, key, _ in self.entries[self.position:]:
            if key == "half":
                break
            keys.append(key)
        return keys

    def take(self, key, bits=None):
        """Returns (line, value text) of the next entry, which must be `key`."""
        if self.position >= len(self.entries):
            end = self.entries[-1][0] + 1 if self.entries else 1
            raise WeightsError(self.path, end, key, "missing, the file ends")
        line, found, value = self.entries[self.position]
        if found != key:
            raise self.misplaced(line, found, key, bits)
        if key == "half":
            self.seen = {}
        self.seen[found] = line
        self.position += 1
        return line, value

    def misplaced(self, line, found, key, bits):
        if found in self.seen and found != "half":
            return WeightsError(self.path, line, found, f"repeated (first at line {self.seen[found]}), expected {key}")
        if not _known(found):
            return WeightsError(self.path, line, found, f"unknown key, expected {key}")
        if bits and found.startswith("w") and int(found[1:]) >= bits:
            return WeightsError(self.path, line, found, f"more weights than bits {bits} allows (w0 to w{bits - 1})")
        if key in self.section_rest():
            return WeightsError(self.path, line, found, f"out of order, expected {key}")
        if bits and key.startswith("w"):
            return WeightsError(self.path, line, key, f"missing, found {found} (bits is {bits}, so w0 to w{bits - 1})")
        return WeightsError(self.path, line, key, f"missing, found {found}")


def read_weights(path):
    """Reads a weights file; raises WeightsError at the first fault."""
    cursor = _Cursor(path, list(_entries(path)))

    # read supply and resolution
    line, text = cursor.take("vdd")
    vdd = _number(path, line, "vdd", text)
    if vdd <= 0:
        raise WeightsError(path, line, "vdd", f"must be positive, found {text}")
    line, text = cursor.take("bits")
    if not text.isdigit() or not 1 <= int(text) <= 10:
        raise WeightsError(path, line, "bits", f"must be a whole number of 1 to 10, found {text}")
    bits = int(text)

    # read one block per half
    halves = {}
    for label in HALVES:
        if cursor.position >= len(cursor.entries):
            end = cursor.entries[-1][0] + 1
            raise WeightsError(path, end, "half", f"half {label} is missing, the file ends")
        line, text = cursor.take("half", bits)
        if text != label:
            raise WeightsError(path, line, "half", f"expected half {label}, found {text}")
        values = {}
        for key in half_keys(bits):
            line, text = cursor.take(key, bits)
            values[key] = _number(path, line, key, text)
            if key == "lsb_v" and values[key] <= 0:
                raise WeightsError(path, line, key, f"must be positive, found {text}")
        halves[label] = Half(
            lsb_v=values["lsb_v"],
            weights=[values[f"w{k}"] for k in range(bits)],
            offset=values["offset"],
            parasitic=values["parasitic"],
            superposition=values["superposition"],
        )

    # refuse anything after half B
    if cursor.position < len(cursor.entries):
        line, found, _ = cursor.entries[cursor.position]
        raise WeightsError(path, line, found, "unexpected after half B")
    return Weights(vdd=vdd, bits=bits, halves=halves)


def write_weights(path, weights, comment):
    """Writes a weights file; `comment` is the first line's text after '# '."""
    # repr keeps every digit, so a value reads back exactly
    lines = [f"# {comment}", f"vdd {float(weights.vdd)!r}", f"bits {weights.bits}"]
    for label in HALVES:
        half = weights.halves[label]
        if len(half.weights) != weights.bits:
            raise ValueError(f"half {label} has {len(half.weights)} weights, bits is {weights.bits}")
        lines.append(f"half {label}")
        lines.append(f"lsb_v {float(half.lsb_v)!r}")
        lines += [f"w{k} {float(w)!r}" for k, w in enumerate(half.weights)]
        lines.append(f"offset {float(half.offset)!r}")
        lines.append(f"parasitic {float(half.parasitic)!r}")
        lines.append(f"superposition {float(half.superposition)!r}")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def half_from_weights(vdd, weights, offset, parasitic):
    """A Half with lsb_v and superposition worked out from the weights."""
    bits = len(weights)
    total = sum(weights) + offset + parasitic
    lsb_v = vdd * sum(weights) / total / ((1 << bits) - 1)
    return Half(
        lsb_v=lsb_v,
        weights=list(weights),
        offset=offset,
        parasitic=parasitic,
        superposition=sum(weights) - ((1 << bits) - 1),
    )


def levels(vdd, half):
    """Output voltage of every code of a half, by the model's formula."""
    bits = len(half.weights)
    codes = np.arange(1 << bits)
    sums = np.zeros(len(codes))
    for k, w in enumerate(half.weights):
        sums += ((codes >> k) & 1) * w
    total = sum(half.weights) + half.offset + half.parasitic
    return vdd * (sums + half.offset) / total


def end_point(values):
    """End-point DNL (codes 1 and up) and INL (every code) of levels in code order, in LSB."""
    values = np.asarray(values, dtype=float)
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    dnl = np.diff(values) / lsb - 1
    inl = (values - values[0]) / lsb - np.arange(len(values))
    return dnl, inl


@dataclass
class Extremes:
    minimum: float
    minimum_code: int
    maximum: float
    maximum_code: int

    def worst(self):
        """Largest magnitude and its code; the minimum wins a tie."""
        if abs(self.maximum) > abs(self.minimum):
            return self.maximum, self.maximum_code
        return self.minimum, self.minimum_code


def extremes(values, first_code=0):
    """Least and greatest value with their codes; the lowest code wins a tie."""
    values = np.asarray(values, dtype=float)
    low = int(np.argmin(values))
    high = int(np.argmax(values))
    return Extremes(float(values[low]), low + first_code, float(values[high]), high + first_code)


def dnl_inl_extremes(values):
    """Extremes of end-point DNL and INL, with codes."""
    dnl, inl = end_point(values)
    return extremes(dnl, first_code=1), extremes(inl)


def interleaved(levels_a, levels_b):
    """Levels of the interleaved output, code n from half n mod 2."""
    out = np.array(levels_a, dtype=float)
    out[1::2] = np.asarray(levels_b, dtype=float)[1::2]
    return out


def sine_codes(bits, samples=SAMPLES, cycles=CYCLES):
    """Full-scale coherent sine, rounded to codes."""
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent")
    top = (1 << bits) - 1
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.rint(top / 2 * (1 + np.sin(phase))).astype(int)


def interleaved_samples(levels_a, levels_b, codes):
    """Output samples, sample n from half A when n is even and from half B when it is odd."""
    codes = np.asarray(codes)
    out = np.asarray(levels_a, dtype=float)[codes]
    out[1::2] = np.asarray(levels_b, dtype=float)[codes[1::2]]
    return out


def _power(samples):
    return np.abs(np.fft.fft(np.asarray(samples, dtype=float))) ** 2


def sndr_db(samples, cycles=CYCLES):
    """SNDR: the signal bin against every other bin but DC, both sides of the spectrum."""
    power = _power(samples)
    count = len(power)
    signal = power[cycles] + power[count - cycles]
    rest = power.sum() - power[0] - signal
    return 10 * math.log10(signal / rest)


def spur_dbc(samples, bin_index, cycles=CYCLES):
    """Power of one bin against the signal, in dBc."""
    power = _power(samples)
    count = len(power)
    signal = power[cycles] + power[count - cycles]
    mirror = (count - bin_index) % count
    tone = power[bin_index] + (power[mirror] if mirror != bin_index else 0.0)

    # floor an empty bin at -300 dBc so that the figure stays a number
    return 10 * math.log10(max(tone / signal, 1e-30))


def image_dbc(samples, cycles=CYCLES):
    """Interleave spur at fs/2 - fin, in dBc."""
    return spur_dbc(samples, len(samples) // 2 - cycles, cycles)
