"""Planted-fault patch tests"""

import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))
CASES = os.path.join(ROOT, "tests", "cases", "faults")


def applies_exactly(path):
    """Tells whether git applies a patch to the tree with its context as written, no fuzz."""
    result = subprocess.run(["git", "apply", "--check", path], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"{os.path.basename(path)}: {'applies' if result.returncode == 0 else result.stderr.strip()}")
    return result.returncode == 0


def test_there_are_patches():
    assert len(PATCHES) >= 6


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_says_it_is_a_deliberate_test_bug(path):
    with open(path, encoding="utf-8") as stream:
        first = stream.readline()
    assert first.startswith("Deliberate test bug: ")


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_applies_without_fuzz(path):
    assert applies_exactly(path)


@pytest.mark.parametrize("name", ["stale_context.patch", "no_header.patch", "absent.patch"])
def test_stale_garbled_or_missing_patch_does_not_apply(name):
    assert not applies_exactly(os.path.join(CASES, name))
