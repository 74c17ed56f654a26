#!/usr/bin/env python3
"""dac8 model loop"""

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linearity  # noqa: E402

# update timing at 100 kS/s, in seconds
PERIOD = 10e-6
EDGE = 10e-9
GAP = 100e-9
RESET_FALL = 5e-6


class LoopError(Exception):
    pass


def progress(message):
    print(f"model_loop: {message}", file=sys.stderr, flush=True)


def ramp_updates(bits):
    """Every code of each half, the halves taking turns: A0, B0, A1, B1 and so on."""
    return [(n % 2, n // 2) for n in range(2 << bits)]


def sine_updates(bits):
    return [(n % 2, int(code)) for n, code in enumerate(linearity.sine_codes(bits))]


def pwl(name, node, points):
    pairs = [f"{t:.9g} {v:.6g}" for t, v in points]
    lines = [f"V{name} {node} 0 PWL("]
    for i in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[i:i + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def pulse(name, node, vdd, delay, width):
    return f"V{name} {node} 0 PULSE(0 {vdd!r} {delay:.9g} {EDGE:.9g} {EDGE:.9g} {width:.9g} {2 * PERIOD:.9g})"


def schedule(bits, vdd, updates):
    """Sources of DA, DB, RSTA, RSTB, SELA, SELB for the updates, and the sample times.

    Update n resets its half in slot n, while the other half is selected, and sets the code
    on the falling reset edge. Its select rises with the next reset and falls a gap before
    the end of slot n + 1, which is when OUT is sampled, so the selects break before they make.
    Resets and selects repeat every two slots, so they are pulses. A PWL source costs time
    for every point it holds, so the codes change only when they must.
    """
    if any(h != n % 2 for n, (h, _) in enumerate(updates)):
        raise LoopError("the halves must take turns, A on even updates")
    sources = []
    for h, label in enumerate(linearity.HALVES):
        lower = label.lower()
        sources.append(pulse(f"RST{label}", f"rst{lower}", vdd, h * PERIOD + GAP, RESET_FALL - GAP - EDGE))
        sources.append(pulse(f"SEL{label}", f"sel{lower}", vdd, (h + 1) * PERIOD + GAP, PERIOD - 2 * GAP - EDGE))

    # change code bits on the falling reset edge
    levels = {(h, k): 0.0 for h in range(2) for k in range(bits)}
    points = {(h, k): [(0.0, 0.0)] for h in range(2) for k in range(bits)}
    for n, (h, code) in enumerate(updates):
        edge = n * PERIOD + RESET_FALL
        for k in range(bits):
            level = vdd if (code >> k) & 1 else 0.0
            if level != levels[(h, k)]:
                points[(h, k)] += [(edge, levels[(h, k)]), (edge + EDGE, level)]
                levels[(h, k)] = level
    for h, label in enumerate(linearity.HALVES):
        for k in range(bits):
            sources.append(pwl(f"D{label}{k}", f"d{label.lower()}{k}", points[(h, k)]))

    samples = (np.arange(len(updates)) + 2) * PERIOD - GAP
    return sources, samples


def instance(weights):
    bits = weights.bits
    nodes = ["vdd", "0"]
    nodes += [f"da{k}" for k in range(bits)] + [f"db{k}" for k in range(bits)]
    nodes += ["rsta", "rstb", "sela", "selb", "out"]
    params = []
    for label in linearity.HALVES:
        half = weights.halves[label]
        lower = label.lower()
        params += [f"w{lower}{k}={w!r}" for k, w in enumerate(half.weights)]
        params += [f"off{lower}={half.offset!r}", f"par{lower}={half.parasitic!r}"]
    words = ["Ndac"] + nodes + ["dac8_model"] + params
    lines = []
    for i in range(0, len(words), 10):
        lines.append(("" if i == 0 else "+ ") + " ".join(words[i:i + 10]))
    return "\n".join(lines)


def deck(weights, osdi, data_path, source_path, sources, stop):
    # OpenVAF numbers the nodes of DA and DB from bit 0 upwards, as instance() lists them.
    lines = [
        f"dac8 model loop, written by benches/model_loop.py from {source_path}",
        "",
        "* Drive supply",
        f"VDD vdd 0 {weights.vdd!r}",
        "",
        "* Drive codes, resets and selects",
        *sources,
        "",
        "* Place the model",
        instance(weights),
        ".model dac8_model dac8",
        "",
        "* Run transient",
        f".tran {PERIOD / 10:.6g} {stop:.9g} 0 {PERIOD:.6g}",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        f"wrdata {data_path} v(out)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(weights, weights_path, osdi, folder, updates):
    """Runs ngspice over the updates; returns OUT at every sample time."""
    deck_path = os.path.join(folder, "loop.sp")
    log_path = os.path.join(folder, "loop.log")
    data_path = os.path.join(folder, "loop.data")
    if os.path.exists(data_path):
        os.remove(data_path)

    # write the deck
    sources, times = schedule(weights.bits, weights.vdd, updates)
    stop = times[-1] + PERIOD / 2
    text = deck(weights, osdi, data_path, weights_path, sources, stop)
    with open(deck_path, "w", encoding="utf-8") as handle:
        handle.write(text)

    # run ngspice
    progress(f"ngspice on {deck_path}, {len(updates)} updates, log in {log_path}")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log_path, deck_path],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.DEVNULL,
            stderr=subprocess.DEVNULL,
            check=False,
        )
    except OSError as error:
        raise LoopError(f"cannot run ngspice: {error.strerror}") from None
    if result.returncode != 0:
        raise LoopError(f"ngspice exits with {result.returncode}, see {log_path}")
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        log = handle.read()
    # name only the log's line, because signoff reads any name=value on the output as a figure
    for number, line in enumerate(log.splitlines(), start=1):
        if line.lower().lstrip().startswith("error"):
            raise LoopError(f"ngspice reports an error, see {log_path} line {number}")

    return sample(data_path, times)


def sample(data_path, times):
    """OUT at the sample times, from ngspice's wrdata file of time and v(out)."""
    if not os.path.isfile(data_path):
        raise LoopError(f"ngspice wrote no {data_path}")
    try:
        table = np.loadtxt(data_path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{data_path}: cannot read ({error})") from None
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise LoopError(f"{data_path}: {table.shape[0]} rows, too few to sample")
    time, out = table[:, 0], table[:, 1]
    taken = int(np.count_nonzero(times <= time[-1]))
    if taken < len(times):
        raise LoopError(f"{data_path}: {taken} of {len(times)} samples, the run ends at {time[-1]:.6g} s")
    values = np.interp(times, time, out)
    if not np.all(np.isfinite(values)):
        raise LoopError(f"{data_path}: OUT is not finite at every sample")
    return values


def check_span(weights, label, levels):
    """Fails unless a half's ramp spans what its weights give, within 10 %.

    ngspice takes an instance with fewer nodes than the model without a word, so a model
    compiled for other bits shows only here.
    """
    span = levels[-1] - levels[0]
    expected = linearity.levels(weights.vdd, weights.halves[label])
    wanted = expected[-1] - expected[0]
    if not np.isfinite(span) or abs(span - wanted) > 0.1 * abs(wanted):
        raise LoopError(
            f"half {label}: the ramp spans {span:.6g} V, its weights give {wanted:.6g} V; "
            f"a model compiled for other than {weights.bits} bits does this"
        )


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}f}")


def report_extremes(prefix, dnl, inl):
    for kind, found in (("dnl", dnl), ("inl", inl)):
        print(f"{prefix}{kind}_min_lsb = {found.minimum:.5f}")
        print(f"{prefix}{kind}_min_code = {found.minimum_code}")
        print(f"{prefix}{kind}_max_lsb = {found.maximum:.5f}")
        print(f"{prefix}{kind}_max_code = {found.maximum_code}")


def run(weights_path, osdi, folder):
    weights = linearity.read_weights(weights_path)
    if not os.path.isfile(osdi):
        raise LoopError(f"{osdi}: no compiled model")
    os.makedirs(folder, exist_ok=True)
    osdi = os.path.abspath(osdi)
    folder = os.path.abspath(folder)
    bits = weights.bits

    # run the ramp, then the sine
    ramp = ramp_updates(bits)
    sine = sine_updates(bits)
    values = simulate(weights, weights_path, osdi, folder, ramp + sine)
    ramp_values, sine_values = values[: len(ramp)], values[len(ramp):]

    # check the levels of each half
    half_levels = {label: ramp_values[h::2] for h, label in enumerate(linearity.HALVES)}
    for label in linearity.HALVES:
        check_span(weights, label, half_levels[label])

    # work out DNL and INL of each half and of the interleaved output
    found = {label: linearity.dnl_inl_extremes(half_levels[label]) for label in linearity.HALVES}
    output = linearity.interleaved(half_levels["A"], half_levels["B"])
    dnl, inl = linearity.dnl_inl_extremes(output)
    progress(f"{len(ramp)} ramp and {len(sine)} sine samples read")

    # print figures
    for kind in (0, 1):
        for label in linearity.HALVES:
            extremes = found[label][kind]
            name = ("half_dnl_lsb", "half_inl_lsb")[kind]
            figure(name, extremes.minimum)
            figure(name, extremes.maximum)
    for label in linearity.HALVES:
        report_extremes(f"{label.lower()}_", *found[label])
    report_extremes("", dnl, inl)
    figure("sndr_db", linearity.sndr_db(sine_values), 3)
    figure("spur_fs2_fin_dbc", linearity.image_dbc(sine_values), 3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the dac8 model with measured weights.")
    parser.add_argument("weights")
    parser.add_argument("--osdi", required=True, help="compiled dac8 model")
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        run(args.weights, args.osdi, args.dir)
    except (linearity.WeightsError, LoopError) as error:
        print(f"model_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
