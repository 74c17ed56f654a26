#!/usr/bin/env python3
"""View size check"""

import argparse
import os
import sys

LIMIT = 51200


def check(paths):
    """Returns a list of problems, one line each; an empty list means every file fits."""
    if not paths:
        return ["no view file given"]
    problems = []
    for path in paths:
        if not os.path.isfile(path):
            problems.append(f"{path}: missing")
            continue
        size = os.path.getsize(path)
        if size >= LIMIT:
            problems.append(f"{path}: {size} bytes, limit is under {LIMIT}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail on any view file of 50 KB or more.")
    parser.add_argument("files", nargs="*")
    args = parser.parse_args(argv)

    problems = check(args.files)
    for line in problems:
        print(f"view size: {line}")
    if problems:
        print(f"view size: FAIL, {len(problems)} of {len(args.files)} files")
        return 1
    print(f"view size: {len(args.files)} files under {LIMIT} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
