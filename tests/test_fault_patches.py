"""Each planted fault under tests/faults must still apply to the sources it patches.

A patch that no longer applies leaves its fault unplanted, so this runs `patch --dry-run`
on a copy of each patched file before the long sign-off run would find it.
"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES, "no fault patches found under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_patch_applies(patch, tmp_path):
    assert shutil.which("patch"), "the patch program is missing"
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug"), "a planted bug says so in its first line"
    targets = sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.M)))
    assert targets, f"{patch.name} names no file"
    for target in targets:
        source = ROOT / target
        assert source.exists(), f"{patch.name} patches {target}, which does not exist"
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tmp_path / target)
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
