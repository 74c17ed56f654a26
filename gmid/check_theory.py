#!/usr/bin/env python3
"""Weak-inversion check of the gm/ID tables"""

import argparse
import collections
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tables  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LIMIT_PCT = 5.0

# The slope is fitted over two decades of current that end two decades below the current at
# which gm/ID has fallen to half its maximum, so moderate inversion stays out of the fit.
FIT_DECADES = (4.0, 2.0)
FIT_POINTS = 5

Result = collections.namedtuple(
    "Result", "table plateau plateau_index plateau_vgs slope_mv fit_vgs n theory error_pct"
)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def fail(table, key, message, index=None):
    line = table.where(index) if index is not None else None
    tables.fail(table.path, key, message, line)


def peak(values):
    """Index of the largest value, the first one on a tie."""
    return max(range(len(values)), key=lambda index: (values[index], -index))


def half_point(table, start):
    """First row above the peak at which gm/ID has fallen to half its maximum."""
    gm_id = table.column("gm_id")
    for index in range(start, len(gm_id)):
        if gm_id[index] <= gm_id[start] / 2:
            return index
    fail(table, "gm_id", f"never falls to half its maximum of {gm_id[start]:.4g} /V", len(gm_id) - 1)


def subthreshold_slope(table, low, high):
    """Least-squares slope of log10(ID) against VGS (decades per volt) over low <= ID/W <= high."""
    vgs = table.column("vgs")
    id_w = table.column("id_w")
    if min(id_w) > low:
        fail(table, "id_w", f"the sweep starts at {min(id_w):.3g} A/um, above the fit's lower end of {low:.3g} A/um", 0)
    chosen = [index for index, value in enumerate(id_w) if low <= value <= high]
    if len(chosen) < FIT_POINTS:
        fail(table, "id_w", f"{len(chosen)} points from {low:.3g} to {high:.3g} A/um, the fit needs {FIT_POINTS}")
    xs = [vgs[index] for index in chosen]
    ys = [math.log10(id_w[index]) for index in chosen]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope <= 0:
        fail(table, "id_w", f"falls with vgs from {xs[0]:.3g} to {xs[-1]:.3g} V", chosen[0])
    return slope, (xs[0], xs[-1])


def check_table(table):
    """Plateau of gm/ID against 1/(n kT/q) from the subthreshold slope of the same sweep."""
    gm_id = table.column("gm_id")
    id_w = table.column("id_w")
    top = peak(gm_id)
    half = half_point(table, top)
    low, high = (id_w[half] * 10 ** -decades for decades in FIT_DECADES)
    slope, fit_vgs = subthreshold_slope(table, low, high)

    # derive n from S = n (kT/q) ln 10
    thermal = thermal_voltage(table.meta["temp"])
    swing = 1 / slope
    n = swing / (thermal * math.log(10))
    theory = 1 / (n * thermal)
    return Result(
        table=table,
        plateau=gm_id[top],
        plateau_index=top,
        plateau_vgs=table.column("vgs")[top],
        slope_mv=1000 * swing,
        fit_vgs=fit_vgs,
        n=n,
        theory=theory,
        error_pct=100 * (gm_id[top] / theory - 1),
    )


def passes(result, limit=LIMIT_PCT):
    return abs(result.error_pct) <= limit


def worst(results):
    """Result of the largest error either way, the first one on a tie."""
    return results[peak([abs(result.error_pct) for result in results])]


def describe(result):
    meta = result.table.meta
    return (
        f"{meta['device']} {meta['corner']} l {meta['l']:g} um: plateau {result.plateau:.2f} /V at vgs "
        f"{result.plateau_vgs:.2f} V, S {result.slope_mv:.1f} mV/dec over vgs {result.fit_vgs[0]:.2f} "
        f"to {result.fit_vgs[1]:.2f} V, n {result.n:.3f}, 1/(n kT/q) {result.theory:.2f} /V, "
        f"error {result.error_pct:+.2f} %"
    )


def table_files(folder):
    return [
        tables.table_path(device, corner, l_um, folder)
        for device in tables.DEVICES
        for corner in tables.CORNERS
        for l_um in tables.LENGTHS_UM
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check each table's gm/ID plateau against 1/(n kT/q) from its subthreshold slope.")
    parser.add_argument("paths", nargs="*", help="table files, or one folder that holds every table")
    parser.add_argument("--limit", type=float, default=LIMIT_PCT, help="largest error (%%)")
    args = parser.parse_args(argv)

    paths = args.paths or [tables.TABLES]
    if len(paths) == 1 and os.path.isdir(paths[0]):
        paths = table_files(paths[0])

    # check every table, and go on past a broken one so that all are reported
    results = []
    broken = 0
    for path in paths:
        try:
            result = check_table(tables.read(path))
        except tables.TableError as error:
            print(f"theory: {error}: FAIL")
            broken += 1
            continue
        results.append(result)
        if passes(result, args.limit):
            print(f"theory: {describe(result)}: pass")
            continue
        print(f"theory: {describe(result)}: FAIL")
        where = f"{result.table.path}:{result.table.where(result.plateau_index)}"
        print(f"theory: {where}: gm_id: plateau {result.plateau:.4g} /V is {result.error_pct:+.2f} % off "
              f"1/(n kT/q) = {result.theory:.4g} /V, limit {args.limit:g} %")

    failed = broken + sum(not passes(result, args.limit) for result in results)
    if results:
        extreme = worst(results)
        meta = extreme.table.meta
        print(f"theory: worst error {extreme.error_pct:+.2f} % ({meta['device']} {meta['corner']} "
              f"l {meta['l']:g} um), limit {args.limit:g} %")
    if failed:
        print(f"theory: FAIL, {failed} of {len(paths)} tables")
        return 1
    print(f"theory: PASS, {len(paths)} tables")
    return 0


if __name__ == "__main__":
    sys.exit(main())
