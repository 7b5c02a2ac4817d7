"""The planted faults in tests/faults/ still apply to the product's sources.

A patch goes stale when a source it touches is edited (a comment moved is
enough). This runs `patch --dry-run` on a copy of each touched file; it does
not run or judge the fault itself.
"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch_text):
    return sorted(set(re.findall(r"^\+\+\+ b/(\S+)", patch_text, re.M)))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies(patch, tmp_path):
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug")
    files = touched(text)
    assert files, "the patch names no file"
    for f in files:
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, tmp_path / f)
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
