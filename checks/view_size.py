#!/usr/bin/env python3
"""View size check"""

import argparse
import os
import sys

LIMIT = 51200
MARGIN = LIMIT * 4 // 5


def check(paths):
    """Returns the problems, one line each, and the largest file as (size, path) or None."""
    if not paths:
        return ["no view file given"], None
    problems = []
    largest = None
    for path in paths:
        if not os.path.isfile(path):
            problems.append(f"{path}: missing")
            continue
        size = os.path.getsize(path)
        if largest is None or size > largest[0]:
            largest = (size, path)
        if size >= LIMIT:
            problems.append(f"{path}: {size} bytes, at or above the limit of {LIMIT} bytes")
        elif size >= MARGIN:
            problems.append(f"{path}: {size} bytes, at or above 80 % of the limit ({MARGIN} of {LIMIT} bytes)")
    return problems, largest


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail on any view file of 80 % of 50 KB or more.")
    parser.add_argument("files", nargs="*")
    args = parser.parse_args(argv)

    problems, largest = check(args.files)
    for line in problems:
        print(f"view size: {line}")
    if largest:
        size, path = largest
        print(f"view size: largest {path}, {size} of {LIMIT} bytes")
    else:
        print("view size: largest none, no view file read")
    if problems:
        print(f"view size: FAIL, {len(problems)} problems in {len(args.files)} files")
        return 1
    print(f"view size: {len(args.files)} files under {MARGIN} bytes, 80 % of {LIMIT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
